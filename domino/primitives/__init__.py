from domino.primitives.cap_array import place, plan
