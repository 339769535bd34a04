* Controls with a garbled value
.param vg_min=0.8x vg_max=1.08
.param vctrl_min=0.0 vctrl_max=1.08
.param vl_drop_min=0.010 vl_drop_max=0.030
