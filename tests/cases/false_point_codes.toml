# Code (1, 5, 126) held for 1.2 V. At tt and 27 C on the schematic the first Newton pass lands on
# a false point (vref 1.850 V, I_BIAS -0.138 A), and gmin stepping finds vref 1.206 V.

[[code]]
target = 0.5
coarse = 0
medium = 4
fine = 45

[[code]]
target = 1.2
coarse = 1
medium = 5
fine = 126
