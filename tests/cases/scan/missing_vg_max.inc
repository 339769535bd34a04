* Controls with vg_max missing
.param vg_min=0.80
.param vctrl_min=0.0 vctrl_max=1.08
.param vl_drop_min=0.010 vl_drop_max=0.030
