* Z_in of the active inductor
* signoff appends its own .param point, which wins over this default.
.param point=2
.include controls.inc

* Select the tuning point
.csparam point_checked={point}
.param vg={point == 1 ? vg_p1 : point == 2 ? vg_p2 : vg_p3}
.param vctrl={point == 1 ? vctrl_p1 : point == 2 ? vctrl_p2 : vctrl_p3}
.param vl_drop={point == 1 ? vl_drop_p1 : point == 2 ? vl_drop_p2 : vl_drop_p3}

* Feed the supply and controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vg vg vss {vg}
Vctrl vctrl vss {vctrl}
Vl vl vss {vdd - vl_drop}

* Place the block, its port wiring and its n-well junctions
xdut inp inn vg vctrl vl vdd vss active_inductor
.include wells.inc
Cwire_p inp vss 10f
Cwire_n inn vss 10f

* Drive the test current
Iin inn inp dc 0 ac 1

.control
set num_threads=1

* Stop on a point other than 1, 2 or 3, which would otherwise run point 3
if point_checked <> 1 & point_checked <> 2 & point_checked <> 3
  echo "zin.sp: point must be 1, 2 or 3"
  quit 1
end
set dc_file = zin_dc.txt
.endc

* Find the DC states
* The op from the symmetric start runs last in this include, and the figures below read it.
.include dc_states.inc

.control
* Print the DC figures of the symmetric start
let idd_ma = -1000 * i(vdd)
let vgate_err_mv = 1000 * max(abs(v(xdut.g1) - v(vg)), abs(v(xdut.g2) - v(vg)))
print idd_ma vgate_err_mv

* Sweep Z_in
ac dec 20 1e7 1e10
let z = v(inp) - v(inn)
wrdata zin_z.txt z
let im_z = imag(z)
let f0_coarse_hz = 0
meas ac f0_coarse_hz when im_z=0 fall=1
let f0_start = f0_coarse_hz / 1.13
let f0_stop = f0_coarse_hz * 1.13
set f0_start = $&f0_start
set f0_stop = $&f0_stop

* Append the 2.0 GHz point
set appendwrite
echo >> zin_z.txt
ac lin 1 2e9 2e9
let z = v(inp) - v(inn)
wrdata zin_z.txt z
unset appendwrite

* Sweep finely around the coarse f0
* 301 points over 1/1.13 to 1.13 times the coarse f0 keep the step under 0.1% of any f0 in that span.
if $f0_start > 0
  ac lin 301 $f0_start $f0_stop
  let z = v(inp) - v(inn)
  wrdata zin_fine.txt z
end
.endc
.end
