# Sizes derived by the sizing procedures

# Unit source, from the unit-area procedure (doc/sizing/unit_area.md)
UNIT_WIDTH = 2.5
UNIT_LENGTH = 7.0

# Native cascode and the replica stack of its gate, from the cascode procedure (doc/sizing/cascode.md)
CASCODE_WIDTH = 1.0
CASCODE_LENGTH = 0.5
REPLICAS = 5
REPLICA_LENGTH = 0.9

# Reference inverter of the decoder gates, from the gate procedure (doc/sizing/gates.md)
REFERENCE_N = 0.42
REFERENCE_P = 1.16

# Pull-up (M2) and accelerator (M5) of the swing-reduced driver of each weight, as width, length,
# width and length (um), from the driver procedure (doc/sizing/drivers.md)
DRIVER_SIZES = {
    1: (3.0, 0.21, 0.42, 0.25),
    2: (3.0, 0.24, 1.0, 0.25),
    4: (1.5, 0.3, 0.42, 0.25),
    8: (1.5, 0.27, 0.42, 0.25),
    16: (3.0, 0.18, 0.42, 0.25),
    32: (3.0, 0.15, 1.0, 0.25),
}
