comparator INP INN CLK OUTP OUTN VDDD VSS
this is not a netlist
