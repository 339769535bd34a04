* Control ranges and tuning points
* V_G and V_ctrl are against vss, and V_L is set as its drop below vdd.
.param vg_min=0.80 vg_max=1.08
.param vctrl_min=0.0 vctrl_max=1.08
.param vl_drop_min=0.010 vl_drop_max=0.040

* Tuning points
.param vg_p1=0.90 vctrl_p1=1.08 vl_drop_p1=0.020
.param vg_p2=1.00 vctrl_p2=0.60 vl_drop_p2=0.020
.param vg_p3=1.08 vctrl_p3=0.30 vl_drop_p3=0.020
