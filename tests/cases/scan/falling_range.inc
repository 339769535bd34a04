* Controls with a falling range
.param vg_min=0.80 vg_max=1.08
.param vctrl_min=1.0 vctrl_max=0.5
.param vl_drop_min=0.010 vl_drop_max=0.030
