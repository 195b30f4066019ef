"""Encoder, stimulus and measurements for the nampulse gate driver."""

UNIT_CURRENT = 20e-6
GATE_CAPACITANCE = 2e-12
PERIOD = 5e-9
UNIT_STEP = UNIT_CURRENT * PERIOD / GATE_CAPACITANCE
SLOPES = tuple(7 - 2 * code for code in range(8))
