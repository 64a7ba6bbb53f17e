* The parameter the others rest on.
.param deep_param = 0.25
