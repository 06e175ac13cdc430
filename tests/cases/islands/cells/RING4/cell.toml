# Four interlocked nodes in the groups and island order of DLRTP_DICE, for the island check's tests. A pulls
# every node low at once, which no hardened cell may do; the island check does not look at it.

[pins.A]
direction = "input"

[pins.Y]
direction = "output"
function = "!A"

[groups]
G1 = ["XP1", "XN1", "XC1"]
G2 = ["XP2", "XN2", "XC2", "XYP", "XYN"]
G3 = ["XP3", "XN3", "XC3"]
G4 = ["XP4", "XN4", "XC4"]

[strike.storage]
X1 = 1
X2 = 0
X3 = 1
X4 = 0

[strike.enables.X1]
A = 1

[strike.enables.X2]
A = 1

[strike.enables.X3]
A = 1

[strike.enables.X4]
A = 1

[strike.pairs]
q1 = [["X1", "X3"], ["X1", "X4"], ["X3", "X2"], ["X2", "X4"]]
q0 = [["X2", "X4"], ["X2", "X1"], ["X4", "X3"], ["X1", "X3"]]

[strike.nodes]
X1 = "storage"
X2 = "storage"
X3 = "storage"
X4 = "storage"
A = "enable"
