* Parameters from a parameter.
.param base_shift = {DEEP_PARAM + 1}
.param base_other = 2
