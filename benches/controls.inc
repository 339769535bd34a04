* Control ranges and tuning points
* V_G and V_ctrl are against vss, and V_L is set as its drop below vdd.
* The box and the points are those of the chosen core design (docs/sizing.md, attempt 6).
.param vg_min=0.55 vg_max=1.08
.param vctrl_min=0.0 vctrl_max=1.08
.param vl_drop_min=0.020 vl_drop_max=0.080

* Tuning points near 1, 2 and 3 GHz at tt (scan of docs/sizing.md)
.param vg_p1=0.66 vctrl_p1=1.08 vl_drop_p1=0.050
.param vg_p2=0.80 vctrl_p2=0.54 vl_drop_p2=0.050
.param vg_p3=0.90 vctrl_p3=0.54 vl_drop_p3=0.050
