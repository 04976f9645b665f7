# ==============================================================================================
# model_rssi.py  the real-number model's rssi at given tone levels
# ==============================================================================================


def model_rssi(folder, parameters, levels_v, dc_v):
    """rssi in volts at each peak level of a 2 MHz tone on a DC input of dc_v.

    parameters holds the model's parameters by name (STAGE_GAIN, STAGE_POLE_HZ, STAGE_SWING,
    DET_CURRENT, DET_RATIO, DET_VT, ATT_CURRENT, ATT_RATIO, ATT_VT, LOAD_OHM, LOAD_TAU1_NS,
    LOAD_TAU2_NS); folder is where the model may run.
    """
    raise NotImplementedError("the real-number model has no rssi output yet")
