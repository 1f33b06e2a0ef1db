ROWS, COLUMNS = 8, 16
GROUPS = [("6", 64), ("5", 32), ("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1), ("L", 1)]
SIDES = {"P": {"top": "CTOPP", "origin": 0}, "N": {"top": "CTOPN", "origin": 1}}


def bottom_net(side, group):
    return f"B{side}{group}"
