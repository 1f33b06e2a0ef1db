# settle is left out of this package's imports because python -m domino.analysis.settle
# would otherwise find the module loaded already and warn.
