from codtank import tables

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# DESIGN CHOICES
RS = 50.0  # source resistance per side
C_BOARD = 100e-12  # board coupling capacitor of every port
F_STATED = 2.1e9  # frequency at which the stated tank and choke Q apply
# With the drain-to-source coupling in the model, a loop gain of 0.5 turns Zin too fast across a
# band for the edges to match, and a lower one flattens it (the slope goes as G/(1 - G)).
LOOP_TARGET = 0.35  # mean gm2*Rp of the three bands at tt
NEUTRAL_RATIO = 0.6  # neutralisation capacitor over the modelled drain-to-source coupling
FINGER_WIDTH = tables.FINGER_WIDTH
M1_LENGTH = 0.15e-6
M2_LENGTH = 0.26e-6
# Finger counts are even, so that every device has sources at both ends, which the row's
# straps and the tables' finger interpolation both rely on.
M1_FINGERS = range(30, 101, 2)  # fingers of each half, M1A and M1B
M2_GM_ID = 8.0  # gm/ID of M2 in the 2.1 GHz band at tt
TANK_STEP = 0.2e-9  # tank L search step
TANK_LEAST = 1.5e-9
# The reference diode is twice the replicas' width, so that the band legs that mirror it run at a
# density whose widths come to whole fingers of FINGER_WIDTH or near it; the tables hold no narrower finger.
REFERENCE_WIDTH = 4 * FINGER_WIDTH  # reference diode and the start-up's sense device
REPLICA_WIDTH = 2 * FINGER_WIDTH  # M1 replica and vbp replica
REFERENCE_RATIO = 4  # width of the second reference device over the first
TRIM_BITS = 4
TRIM_RESIDUAL = 20e6  # largest tank detuning left by half a trim step
C0_LEAST = 50e-15  # smallest fixed tank capacitor; the wiring is in the layout model
BANK_Q = 30.0  # quality factor of a switched capacitor at 1.8 GHz
CC_RATIO = 10.0  # CC over the gate capacitance of M2
GATE_TIME = 3e-9  # RB*CC
RB_WIDTH = 0.5e-6
MIRROR_WIDTH = REFERENCE_WIDTH  # PMOS mirror of the reference
MIRROR_LENGTH = 0.5e-6
SWITCH_LENGTH = 0.13e-6  # every switch and gate of the control logic
START_LENGTH = 1.0e-6  # start-up source, kept weak
START_WIDTH = 0.15e-6
KICK_WIDTH = 1e-6  # start-up device on the mirror's gate
START_LEAK_SHARE = 0.01  # largest start-up device current over the reference once started
LEG_SWITCH_DROP = 2e-3  # V across a leg switch at its tt current and slowest corner
ISOLATION = 20e3  # rppd from each replica gate to vg1 and vbp
ISOLATION_WIDTH = 0.5e-6
DECOUPLING_RATIO = 10.0  # decoupling of vg1 and vg1b over the M1 gate capacitance on the node
VBP_RATIO = 100.0  # RB over the reactance of the vbp decoupling at 1.8 GHz
GATE_SWITCH_TIME = 20e-9  # gain-step and loop switch with their decoupling
PULLDOWN_TIME = 10e-9  # bank bottom-plate pull-down with its capacitor
LOGIC_EDGE = 2e-9  # control logic into its largest switch gate
LOGIC_LEAST = 0.5e-6  # least NMOS width of the logic and the pull-downs; PMOS twice that
RL_SWITCH_SHARE = 0.1  # on resistance of the RL switch over RL at its slowest corner
RL_WIDTH = 1e-6
THETA = 1.6  # 1/V, mobility and velocity-saturation factor of eq. 8
CHOKES = [value * 1e-9 for value in (3.9, 4.7, 5.6, 6.8, 8.2, 10, 12, 15, 18, 22, 27, 33, 39, 47, 56, 68, 82, 100)]


class EngineError(Exception):
    pass
