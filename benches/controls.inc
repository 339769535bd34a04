* Control ranges and tuning points
* V_G and V_ctrl are against vss, and V_L is set as its drop below vdd.
* The box and the points are those of the chosen core design (docs/sizing.md).
.param vg_min=0.80 vg_max=1.08
.param vctrl_min=0.0 vctrl_max=1.08
.param vl_drop_min=0.040 vl_drop_max=0.100

* Tuning points near 1, 2 and 3 GHz at tt (scan of docs/sizing.md)
.param vg_p1=0.85 vctrl_p1=1.08 vl_drop_p1=0.070
.param vg_p2=0.95 vctrl_p2=0.54 vl_drop_p2=0.070
.param vg_p3=1.08 vctrl_p3=1.08 vl_drop_p3=0.070
