[unit]
length = 0.18
nmos_finger_width = 10.0
nmos_fingers = 2
pmos_finger_width = 4.0
pmos_fingers = 6

[inv_pair]
units = 4
dummies = 1
