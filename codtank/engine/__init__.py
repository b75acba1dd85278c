from codtank.engine.constants import (BANK_Q, C0_LEAST, CC_RATIO, CHOKES, C_BOARD, FINGER_WIDTH, F_STATED, GATE_TIME,
                                      LEG_SWITCH_DROP, LOGIC_EDGE, LOGIC_LEAST, LOOP_TARGET, M1_FINGERS, M1_LENGTH,
                                      M2_GM_ID, M2_LENGTH, NEUTRAL_RATIO, NMOS, PMOS, RB_WIDTH, REFERENCE_RATIO,
                                      REFERENCE_WIDTH, REPLICA_WIDTH, RL_SWITCH_SHARE, RS, START_LEAK_SHARE,
                                      TANK_LEAST, TANK_STEP, THETA, TRIM_BITS, TRIM_RESIDUAL, EngineError)
from codtank.engine.corners import (CORNER_FILES, PASSIVE_CORNERS, STATED, Corner, Passives, mim_scale, mim_side,
                                    mim_value, read_corners, read_passives, resistor_scale, rppd_length)
from codtank.engine.bias import (Bias, Corners, Curves, Sizes, capacitances, instance, off_instance,
                                 reference_current, reference_resistance)
from codtank.engine.tank import (BAND_KEYS, CODES, COUPLING_PER_WIDTH, CROSS_COUPLING, DEVICE_COUPLING, INPUT_COUPLING,
                                 MIDDLE_CODE, OUTPUT_COUPLING, STRAP_COUPLING, WIRE_IN, WIRE_IN_PER_WIDTH, WIRE_OUT,
                                 WIRE_OUT_PER_WIDTH, Design, Plan,
                                 layout_capacitances, network, plan_tank, required_capacitance, tank_rp)
from codtank.engine.predict import (BUDGETS, STEP_EDGE, STEP_MARGIN, Bench, budgets, evaluate, predict, predict_band,
                                    predict_bench, size_load_shunt)
from codtank.engine.solve import size, solve
from codtank.engine.design import OUTPUT, ROOT, load_design, record, run, table, write
