Design review findings
======================

Each finding of the design review of the plan and of its second review is kept here with the case that fails, its severity, the fix and the test or run that covers it. A row reads "open" until the part that covers it is built, and names that part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two shorted RDAC taps narrow two codes to 16/31 LSB, a DNL of about -0.48 LSB, which no DNL row at 0.9 LSB can catch.
     - serious
     - The layout-only short is left to LVS. The design version is aimed at the tap-step rows (rdac_step_min, rdac_step_max).
     - Fault rdac_taps_shorted (met4 from tap 15 to tap 16 in the layout generator only) is caught by lvs in ``signoff run signoff/sar_core.toml``: 31 resistors in the layout against 32 in the schematic. Fault rdac_taps_shorted_design (the same join in layout and schematic) is caught by spec:rdac_step_min in the same run, with a smallest step of -6.6e-5 of VT/32 over the 40 samples. In the behavioural loop a shorted string narrows codes 15 and 16 of every 32 to 16/31 LSB, a DNL of -0.484 LSB (tests/test_linearity.py), so no DNL row would have caught it.
   * - R2
     - Probes 0.25 LSB either side of a predicted edge cannot give a code width, and a common shift puts both probes on one side.
     - serious
     - Both edges of each carry code found by bisection to 1/32 LSB with no injected noise; dnl_max_lsb in the bench's as_printed.
     - open: carry bench, with sar_analog and its switches.
   * - R3
     - A decision arriving 12.5 ns after the rising edge meets the register's capture and the comparator's reset, so setup slack is negative.
     - serious
     - SR latch after the StrongARM, 8 ns decision budget, 50 % duty cycle within 5 %.
     - Comparator side: the comparator bench in ``signoff run signoff/sar_core.toml`` reads OUTP with a sky130_fd_sc_hd__dfxtp_1 clocked on the falling edge of a 45 % clock, the earliest that the duty cycle allows, after nine decisions of alternating sign, each a quarter LSB beyond the comparator's own trip point. Row comparator_capture holds no wrong bit at every corner at -40 C, 27 C and 125 C, and comparator_decision 6.25 ns, met at worst by 5.11 ns at slow_hot, -40 C on the extracted cell (doc/comparator.md). Open: the timing side, in the sar_logic sign-off.
   * - R4
     - The top-plate parasitic shrinks every DAC step against the input, so a -0.5 dBFS input clips once Cp/C passes 5.9 %. The plan had no Cp budget.
     - serious
     - Cp/C aimed at 3 % by the sizing code, which sets the unit at 4.00 um because of it (mismatch alone allows 2.55 um). Held at 5 % by the parasitic_ratio row.
     - Budget: doc/sizing.md (2.97 %). The linearity bench prints parasitic_ratio from the AC weights of the extracted sar_analog at every corner of ``signoff run signoff/sar_core.toml``: 2.99 % at tt, 2.58 % at slow_hot and 3.50 % at fast_cold, against the 5 % row. The sum of the extracted top-plate capacitances gives the same ratio to four digits at each corner (doc/sar_analog.md, and tests/test_sar_analog.py at tt). Open: the sampler and the comparator inputs add to Cp when they are placed in sar_analog, and the FFT clipping test comes with the fft bench.
   * - R5
     - The comparator's margin was limited so that a four-times-longer tail would fail, and its speed was budgeted at slow_hot although it is slowest at ss, -40 C, 1.62 V.
     - serious
     - Sized for noise and 6.25 ns at the slowest point of the range; no margin chosen for a fault.
     - domino.sizing sweeps the schematic over tt, ss and ff, 1.62, 1.8 and 1.98 V and -40, 27 and 125 C (doc/sizing.md). The noise capacitors are chosen for 200 uV of modelled noise (187 uV at worst), and the slowest decision is 3.15 ns at ss, 1.62 V, -40 C, colder being slower at the slow corner. The extracted cell decides in 5.11 ns at worst, at slow_hot, -40 C. With the tail four times longer the sizing finds the comparator 2.38 to 2.68 times slower. Fault comparator_tail_long_timing (that tail in layout and schematic) is caught by spec:comparator_decision in ``signoff run signoff/sar_core.toml``, at 11.68 ns at slow_hot, 27 C, which is also past the 11.25 ns high phase of the 45 % clock. The SNDR version stays open with the fft bench.
   * - R6
     - Mid-rail switches stop conducting at ss, 1.62 V, -40 C (290 to 740 kOhm for a small transmission gate), so the tap tree and VCM switches would not settle.
     - serious
     - Mid-rail switches sized at that crossing, one-hot single-device tap switches, a gate-boosted VCM switch where needed, settling rows at three temperatures.
     - Resistor DAC: the sizing code sizes every tap switch at ss, 1.62 V, -40 C (doc/sizing.md), and the rows rdac_settle (8-tap moves from power-down) and rdac_settle_mid (one-tap moves onto taps 15 and 17) hold 42 ns at -40 C, 27 C and 125 C at every corner. The slow_hot corner at -40 C is that crossing. On the extracted rdac the worst figures are 35.5 ns and 39.7 ns, both there (doc/rdac.md). The finding is not closed for the rdac: RD1 to RD3 below show that the window is shorter than 42 ns, that a four-tap move already misses 42 ns, and that mismatch breaks the mid taps at this crossing. Open: those, the DAC switch bench and make crossings.
   * - R7
     - CI was budgeted by CPU over 8 cores, but the faults check runs last, and binary tap trees would hold 248 transistors.
     - serious
     - Budget by wall time on the critical path, FFT in segments, one-hot tap switches, seconds of each check recorded in doc/ci_time.md.
     - doc/ci_time.md, with each landing's checks. The rdac holds 72 transistors (one-hot single devices: nfets on taps 1 to 15, transmission gates on 16 to 19, pfets on 20 to 31, for both outputs, and two power-down switches), counted by LVS in ``signoff run signoff/sar_core.toml`` (106 devices with the 34 resistors). The first landing with sar_analog took 10 min 19 s of wall time on 2 cores (``taskset -c 0,1 bash .ci/run``), with 234 s of spec and 292 s of faults (doc/ci_time.md).
   * - R8
     - Bit-exact codes from two models disagree often on DC inputs near edges, and zero-delay RTL moves the sampling instant.
     - moderate
     - DC inputs at code centres, edge_margin_lsb printed, the logic's clock-to-output delay in the bridges.
     - open: spot bench.
   * - R9
     - The sampler opened on the same edge that fires bit 11.
     - moderate
     - The sampler opens on the falling edge of cycle 3.
     - open: the logic's RTL bench.
   * - R10
     - A layout check on every net reaching the logic flags VDDD under the comparator's input pair.
     - moderate
     - Only signal nets of the logic and CLK are checked.
     - open: the layout check and its tests.
   * - R11
     - A met2 pitch below the minimum spacing overlaps wires into a short, which Magic reports through LVS, not DRC, and the cdac has no met2 wires.
     - moderate
     - Fault grid_spacing_cut halves the met5 minimum spacing (m5.2) in domino/tech and cuts the met5 pitch from 3.2 um to 2.4 um. The generator's own guard accepts it, the site grows to three tracks (7.2 um) and every shield stays one track from its strap, 0.8 um apart.
     - Fault grid_spacing_cut, caught by drc (170 m5.2 errors from the KLayout deck) in ``signoff run signoff/sar_core.toml``.
   * - R12
     - msb_unit_deleted moves dnl_min to -1.0 but dnl_max only to +0.02, and each fault entry needs one row.
     - moderate
     - fails = "spec:dnl_min".
     - Fault msb_unit_deleted (one P-side unit of the 64-unit group left out of layout and schematic) is caught by spec:dnl_min in ``signoff run signoff/sar_core.toml``, at -1 LSB in all 40 samples. The missing unit leaves 16 codes missing at mid-scale (2040 to 2055) rather than one narrow code at 1023/1024 and 3071/3072, because in VCM-based switching the 64-unit group is weighed against the lower groups and the LSB capacitor only at the mid-scale transition. The hand calculation and the loop agree to 1e-9 (tests/test_linearity.py).
   * - R13
     - The logic was said to be timed at every corner, but the hd Liberty stops at ss_100C_1v60 and ff_n40C_1v95.
     - moderate
     - The Liberty corners are named; the cycle's slack and the spot bench cover the rest.
     - open: sar_logic sign-off.

Second review
-------------

These cases were found by reading the plan. None of the parts they concern is built yet, so no simulation could show them. Each rule below is what the part must do when it is built, and each case that can be a row is one in signoff/sar_core.toml, listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After power-up or a long reset the boost capacitors of the bootstrapped switches are empty, since they charge only while the switches are off and reset holds them on. The first conversion then samples through a barely conducting switch, yet DONE rises with a wrong code, and the spot bench's model shares the same sampler.
     - serious
     - After reset the logic runs one full conversion with DONE held low, so that every boost capacitor charges before the first result.
     - open: row first_code_after_reset (the first DONE code after a long reset with discharged boost capacitors, within 1 LSB of the settled code), with the sampler, the logic and the spot bench.
   * - S2
     - The DAC controls may leave 2 ns after the falling edge and the switches were given 10 ns to settle, 12 ns in all, while the low phase can be 11.25 ns at 45 % duty. The 64-unit group then has 9.25 ns, leaving about 0.46 LSB at the bit 10 decision.
     - serious
     - DAC switch settling to 1/4 LSB within 9 ns; the carry and fft benches run with the clock high for 55 % of the cycle.
     - open: row dac_switch_settle (at most 9 ns at -40 C, 27 C and 125 C), with the DAC switches; the 55 % clock goes into the carry and fft benches when they are built.
   * - S3
     - The ripple row runs without mismatch, so ripple moves both comparator halves together and the SNDR drop is near 0 dB for almost any comparator. The 5 MHz ripple sampled at 2 MS/s aliases to 1 MHz, bin 64 of the 128-point record, which a sum over bins 1 to 63 leaves out.
     - serious
     - The clean and ripple FFTs run with the same fixed 3-sigma mismatch in the comparator's input pair and latch, and bin 64 counts as noise in SNDR.
     - open: fft bench and its tests (a record with a tone in bin 64 must lower SNDR), under the locked ripple_sndr_drop row. The comparator's own ripple row also runs without mismatch. Ten mismatch samples of the comp_ripple bench at tt, 27 C on the extracted cell moved the offset by at most 4.9 uV over eight phases of the ripple, two steps of the 2.4 uV grid (``signoff sim signoff/sar_core.toml comp_ripple --samples 10``, outside CI).

Review of the resistor DAC as built
-----------------------------------

One fresh reviewer read the plan, the earlier reviews and the rdac as built (sizing, bench, layout, last sign-off logs), and ran ngspice decks of its own on the extracted netlist at slow_hot, -40 C. RD3 also holds our own mismatch study (``make rdac-mismatch``, 20 samples of the kit's mismatch at slow_hot, -40 C, on the extracted rdac). None of the serious findings is fixed in this landing. Each stays open with its failing case, and the narrowest figures are printed in every CI run (doc/rdac.md and the open items).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - RD1
     - The rows give a tap move two cycles less the comparator's 8 ns (42 ns), as the work order set them. The register captures the decision on the falling edge (13.75 ns after the rising edge with the clock high for 55 %) and the controls leave up to 2 ns later, so a move has 34.25 ns until the compare two rising edges on. At slow_hot, -40 C the extracted rdac takes 35.5 ns for the worst 8-tap move and 39.7 ns for the one-tap move onto tap 15.
     - serious
     - Open. Plain nfet_01v8 and pfet_01v8 switches near VCM cannot reach 34.25 ns at this crossing with this load (RD3). The plan's remedy for mid-rail switches is a gate-boosted switch from the same primitives, or the tap controls must leave earlier than the falling edge. The rows stay at 42 ns until one of these is built, and then become 34.25 ns.
     - open: a row at 34.25 ns with the boosted switches or the new control timing.
   * - RD2
     - The bench measures the 8-tap moves, and the later moves each from a tap it has held for 100 ns. In the converter each move starts from wherever the one before got to after 50 ns. The bench's four-tap move onto tap 20 (from 24) takes 42.2 ns at slow_hot, -40 C (figure rdac_settle.settle_four_ns, no row). The reviewer's sequence deck (wake, then a move every 50 ns, 16 to 24 to 20 to 18 to 17) gave 42.5 ns onto 20, 46.1 ns onto 18 and 43.3 ns onto 17.
     - serious
     - Open. A sequence bench that runs the SAR's own paths on both outputs and reads each output's error at its compare instant, without settling between moves.
     - settle_four_ns is printed in every run (doc/rdac.md). The sequence bench is open.
   * - RD3
     - Near VCM at ss, 1.62 V, -40 C the switches are close to threshold, and their resistance follows the threshold voltage exponentially (the kit's 3.356 mV um / sqrt(W L) gives 10.7 mV for the 0.65 x 0.15 um nfet). With mismatch, in 8 of 20 samples the one-tap move onto tap 15 took over 42 ns. In three of those the output had not reached tap 14 after 100 ns, and in two it had not settled on tap 15 by the end of the record. The 8-tap moves stayed at 34.3 to 38.9 ns. The reviewer's sequence deck over 20 seeds had a move past 42 ns in 19 samples.
     - serious
     - Open. Three attempts are recorded, none enough. (1) The sizing as landed: the failures above. (2) Transmission gates on taps 14 and 15 as well: the one-tap moves held at 27 to 39 ns over 20 samples, but the larger output load pushed an 8-tap move to 43.4 ns. (3) The sizing rerun with the extracted output wiring (87 fF) and its hand target at 0.8 of 42 ns, the tightest it can meet (0.75 has no solution): 41.1 ns and 35.8 ns at the corners, and under mismatch 8-tap moves up to 42.9 ns and one-tap moves up to 81 ns. The switches near VCM need a margin for threshold mismatch in the sizing (a 4 sigma allowance on the gate drive) and, by the analysis of RD1, a boosted gate.
     - ``make rdac-mismatch``; a row with samples at this crossing once the switches are changed.
   * - RD4
     - Bit 0 is compared at the rising edge of the next conversion's cycle 0. A string switched off 25 ns after the last move left P on tap 31 194 mV and N on tap 1 427 mV from their taps at that compare (tt, 27 C), about 5.5 LSB.
     - serious
     - The rule is written in the README: EN stays high and the last taps stay selected until the bit-0 decision is captured on the falling edge of the next cycle 0, and only then do tap 16 and the LSB capacitors' VCM switches return.
     - open: the logic's RTL bench and a bench phase that turns the string off at that edge.
   * - RD5
     - The bench loads each output with 20 fF for the bottom-plate wiring. In the extracted cdac the LSB bottom-plate net carries about 29.3 fF, most of it to neighbouring bottom plates, before the route to the rdac and the LSB switch drains are added. The rdac's own outputs add 67 fF that the sizing left out (doc/rdac.md).
     - moderate
     - Take the load from the extracted nets once sar_analog joins the cells, and size with it. The extracted sar_analog now gives 102.6 fF on BPL and 100.3 fF on BNL besides the LSB unit, about 36 fF more than the rdac's own outputs. The same deck with its wiring load raised from 20 fF to 36 fF (``signoff sim`` at slow_hot, -40 C, on a scratch configuration that is not committed) gave 37.1 ns for the worst 8-tap move, 42.0 ns for the one-tap move onto tap 15 and 44.7 ns for the four-tap move onto tap 20, against 35.5, 39.7 and 42.2 ns with 20 fF. The one-tap move then sits on its 42 ns row.
     - open: the rdac bench on the extracted LSB load, with the fix of RD1 to RD3.
   * - RD6
     - The rdac is 7017 um2 and the cdac 17095 um2, against 6000 um2 that the plan's area table gives the rdac, DAC switches, sampler and comparator together and 15000 um2 for the cdac.
     - moderate
     - Put the measured cell boxes into the area budget when sar_analog is planned. The core_area row holds the total.
     - open: sar_core.area_um2.
   * - RD7
     - The settling measurement's hold rule counts time inside the band, not its trend, so a waveform still drifting toward the band's edge at the end of the record passes.
     - minor
     - A trend check over the hold window.
     - listed miss: tests/test_settle.py::test_drift_inside_band_is_refused (expected to fail).

Lesser remarks taken in: the sizing chose transmission gates on taps 16 to 19, where the plan expected 14 to 18, and the README says so; the bench switches both gates of a transmission gate and the old and new selects on the same 0.1 ns edges, so the logic's skew and any select overlap are not exercised; the LSB capacitor's VCM switch must open before the first tap select (break before make), which the README now states.

Review of the first sar_analog and its linearity bench
------------------------------------------------------

One fresh reviewer read the plan, the earlier reviews and the first sar_analog with its linearity bench, loop, tests and fault patches. It wrote its own node-voltage SAR loop from the plan's text, which agreed with the bench's transitions on 5,170 inputs, and ran a transient of real charge redistribution on the extracted netlist, which gave the weight of the 64-unit group as -0.9708856 against -0.9708855 from the AC method. It also checked that the kit's MIM mismatch is drawn per instance (the single-unit groups spread by 0.115 % and 0.119 % over the 40 samples, against 0.113 % from the sizing), and that both fault patches say only what they do.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - LN1
     - The tap steps were taken between taps 1 and 31 over their own mean, so a short of the end segment from VREFN to tap 1, or from tap 31 to VREFP, left every step at 1.000 while codes 31 of every 32 narrowed to a DNL of -0.48 LSB. No row caught it.
     - serious
     - The steps now run from VREFN through taps 1 to 31 to VREFP, each over VT / 32, so the power-down switches are in the end steps. On the extracted sar_analog at nominal tt the end step from VREFN reads 1.014, from the nfet's drop.
     - tests/test_linearity.py::test_a_shorted_end_segment_is_a_zero_step, on both ends.
   * - LN2
     - Cp / C came from one side's own weights, which count a capacitance between the two top plates once. The differential full scale shrinks by Cp + 2 Cx, so with 5 % to ground and 2.5 % between the plates the bench printed 7.44 % where the full scale had shrunk by 10 %. The sum in the report had the same blind spot, so the two agreed. The extracted sar_analog has no such capacitance today.
     - moderate
     - parasitic_ratio is now 2 / (sum of both sides' differential weights) - 1, and the report's second calculation solves the two top plates with the capacitance between them.
     - tests/test_linearity_bench.py::test_coupling_between_the_top_plates_counts_twice (10 %), tests/test_sar_analog.py::test_differential_ratio_by_hand for the hand calculation of the sum.
   * - LN3
     - The bench drives the bottom plates as pins. When the DAC switches join sar_analog those pins go, and the bench stops with "no pin BP6". Cp / C is also 3.50 % at fast_cold before the sampler and the comparator inputs are added, which is 70 % of the row.
     - moderate
     - Open. The work that adds the DAC switches must bring the bench with it: for each group, its controls put that group alone on VT with AC on VREFP, the others and the LSB capacitor at VCM, the string off. The sizing code should estimate the sampler's and the comparator's input capacitance before they are placed.
     - open: the DAC switches and their bench, and the parasitic_ratio row at fast_cold.
   * - LN4
     - A tap switch that never closes read whatever leakage set at the open output. On tap 16, which the loop never selects (it only parks the string), that is close to the right voltage, so the steps came out at 0.666 and 1.334 and DNL did not move. An open switch on tap 17 was caught.
     - minor
     - Each tap is read a second time with its output loaded to 0 V through 1 GOhm. A closed switch moves the reading by microvolts, so a tap that moves by more than VT / 128 stops the bench with the tap's name.
     - tests/test_linearity_bench.py::test_a_tap_switch_that_never_closes_stops_the_bench (taps 16 and 31 on P, tap 1 on N).
   * - LN5
     - EN, EN_B, the tap selects and the string's nodes move during a conversion, and the AC runs drive only the bottom plates, so coupling from those nets onto the top plates is not in the weights. The reviewer drove all of them together at 1 V AC and read 3.8e-13 V on the top plates.
     - minor
     - None now, because there is nothing to find. The carry and fft benches simulate the moving nets at transistor level.
     - open: carry and fft benches.
   * - LN6
     - ``make long`` piped signoff into tee, so it would exit 0 when signoff failed, and the report read its 200 samples from a folder that any later run of the bench overwrites.
     - minor
     - The target keeps signoff's exit status and copies the run to build/long/linearity, which the report reads.
     - ``make long``, ``make sar_analog-report``.

Lesser remarks taken in: the architecture note (SAR core and primitive library, section Converter) says that taps 1 to 31 are reached, but the loop never selects tap 16, which only parks the string while it is off; the one-unit-missing case of the work order lands at mid-scale (R12 above).

Review of the comparator as built
---------------------------------

CP1 to CP6 came from building the comparator, from its sizing runs, its benches on the extracted cell and the transient noise run. CP7 to CP12 are from one fresh reviewer, who read the sizing, the benches, the fault, the reports and the last sign-off run's folders, and ran ngspice decks of its own on the extracted comparator at tt, 27 C, nominal and with one mismatch sample. It did not run pytest, DRC, LVS, extraction or the crossings, and read the layout generator only as far as its floorplan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - CP1
     - An SR latch of NAND gates on X and Y loads them by the Miller capacitance of its inputs, which depends on the state it holds. On the schematic at tt, 27 C the StrongARM then decided a 0.22 mV input the wrong way.
     - serious
     - An inverter on each of X and Y, whose outputs are both low in reset whatever the latch holds, and an SR latch of NOR gates behind them.
     - Rows comparator_decision and comparator_capture, with the input's sign alternating so that every decision moves the latch. The reviewer ran the offset bisection of one mismatch sample from both latch states and found the same offset, -7.262 mV (CP12); no CI bench starts from the latch's 1.
   * - CP2
     - The extracted comparator had a nominal offset of 0.32 mV at tt, 27 C. Magic gives the end columns of a mirrored diffusion strip unequal drain areas, which made P and X heavier than Q and Y, and the clock buffer's wiring coupled to X and not to Y. With that offset a 0.22 mV input decided the wrong way, so the decision bench measured nothing.
     - moderate
     - The right reset pfets are translated copies of the left ones, the clock drop on the right is placed from the extracted couplings, and VDDD shields keep the clock buffer off X and Y: 0.048 mV at tt, 27 C and at most 0.067 mV over the corners. The decision bench first finds the comparator's own trip point by bisection and applies a quarter LSB beyond it, which is what the converter sees at a transition.
     - Bench comp_ripple prints the nominal offset at every corner and temperature; doc/comparator.md. The 200 nm placement is fitted at the present sizing and is not re-derived for another.
   * - CP3
     - The extracted comparator is slower and draws more than the schematic: 5.11 ns against 3.21 ns at slow_hot, -40 C, and 28.2 uA against 19.4 uA at fast_cold, 125 C, from about 10 fF of wiring on each of P, Q, X and Y. Both noise capacitors, P and Q fall to VSS in every decision, so the capacitors that set the noise also set most of the current.
     - moderate
     - None needed for the rows: 6.25 ns and 30 uA hold at every corner and temperature. The current row is half of the plan's 60 uA VDDD estimate for logic and comparator, and was set from that estimate after a first row of 50 uW, taken from the schematic, missed on the extracted cell at fast_cold.
     - Rows comparator_decision and comparator_current in ``signoff run signoff/sar_core.toml``.
   * - CP4
     - The integration-time model of the sizing (method A) sets the noise capacitors, but its window ends at one edge and gamma is taken at one bias point. A transient run with the input pair's noise as trrandom sources (method B) gives 1.19, 1.14 and 1.03 times method A at tt 1.8 V 27 C, ff 1.8 V 125 C and ss 1.62 V -40 C, with a standard error of about 7 %. At the worst point method B gives 213 uV against the sizing's 200 uV target, under the plan's 250 uV.
     - moderate
     - Open. The target could be set on method B, at about 30 % more power in the noise capacitors. Both methods count only the input pair, on the schematic; the wiring of the extracted cell adds capacitance on P and Q, which lowers the noise.
     - ``make comparator-noise`` (outside CI, 4 CPU-minutes a point), doc/comparator.md. No sign-off row holds the noise, because a transient run has no device noise and the injected sources need the gm of each corner.
   * - CP5
     - The comparator's input capacitance joins the top-plate parasitic: on the schematic 29 fF a side while it resets and 80 fF while the clock is high (AC at 1 MHz, tt, ff and ss alike). On 4.41 pF a side the reset value is 0.65 % of Cp / C, with the 6 fF of input wiring and the route in sar_analog still to come, against 3.50 % already at fast_cold.
     - moderate
     - Open, with sar_analog: the comparator is not placed there yet. Since the sampler opens while the comparator resets, the reset value is the one that counts at sampling.
     - Finding LN3; the linearity bench's parasitic_ratio once the comparator is placed.
   * - CP6
     - The same deck gave different offsets for one mismatch sample, -2.22 mV as signoff ran it and -4.14 mV when rerun directly with ngspice in its folder, because the rerun had no ``set ngbehavior=hsa``.
     - moderate
     - Every ngspice run of our own writes the .spiceinit with that line (domino.sizing, blocks/comparator/noise.py), and decks are rerun only through signoff.
     - Run folders of domino.sizing and ``make comparator-noise``.
   * - CP7
     - The kickback residue was read 6.5 ns after the falling edge, but the track switch closes again 6.0 ns after it, so the row read the ideal sources and printed 0.008 to 0.011 uV at every corner, which no comparator could fail. On plates held for a whole 205 ns record the reviewer found 0.7 to 2.8 uV left on the nominal cell and -21.5 uV after four decisions on a mismatch sample with a 7.26 mV offset.
     - moderate
     - The residue is read 5.5 ns after the falling edge, and the post-processor refuses a read while the inputs track.
     - tests/test_comparator_decide.py::test_a_residue_read_while_tracking_fails; row comparator_kickback. Open: the row runs on nominal devices only, and each cycle tracks again, so the charge that builds up over a conversion is not held by a row.
   * - CP8
     - The ripple search ran on a 3.9 uV grid that did not contain the clean offset's cell, so the smallest figure it could print was 1.95 uV, and it printed exactly that at every corner, also on a mismatch sample with a -7.25 mV offset. Its inputs are DC sources, so coupling from VDDD through the input capacitance onto held plates is outside the bench (under 0.24 uV in the reviewer's held-plate run).
     - moderate
     - The phase searches run on the clean search's 2.4 uV grid, so an unchanged offset prints 0 and a shift is a whole number of cells. The row's text says it measures the static supply sensitivity with DC inputs.
     - Row comparator_ripple. Open: held plates and mismatch samples in the ripple bench.
   * - CP9
     - The sizing times the schematic with 5 fF loads and ideal inputs and finds 3.15 ns at ss, 1.62 V, -40 C, while the extracted cell on 2.5 pF plates takes 5.11 ns there; with the long tail 7.49 ns against 11.68 ns. The sizing's 6.25 ns check would pass a design with about 3 ns less margin than it reports.
     - moderate
     - Open. The sizing should carry the extracted wiring (about 10 fF on each of P, Q, X and Y) and the held top plates, or hold a margin calibrated on the extracted cell. Row comparator_decision holds the extracted figure in every CI run.
     - Row comparator_decision; doc/sizing.md and doc/comparator.md side by side.
   * - CP10
     - The test input was a fixed 0.22 mV, which is 0.28 LSB at 1.62 V, since the references follow the supply.
     - minor
     - The decision, capture and sizing benches use a quarter LSB, VDDD / 8192, at every corner: 0.198 mV at 1.62 V.
     - Rows comparator_decision and comparator_capture; tests/test_comparator_sizing.py::test_input_alternates_every_cycle.
   * - CP11
     - The offset row's 10 mV had no stated reason, and its 40 samples are taken at tt only.
     - minor
     - The row's text gives the reason: 10 mV is 12 LSB at 1.62 V, under a tenth of the 220 LSB that a -1 dBFS input leaves to full scale. Samples at slow_hot and fast_cold stay open for their cost, about 9 CPU-seconds a sample.
     - Row comparator_offset.
   * - CP12
     - The isolated p-well's ring joins the outer VSS ring on met2 under the deep n-well ring, so the input pair's body and the tail's source share a local VSS node with the return current of the clock buffer, which sits outside the deep n-well. Not quantified.
     - minor
     - Open: take the isolated well's ring to the VSS pin on a strap of its own, and check the effect with the extracted cell.
     - None yet.

