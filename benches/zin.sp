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

* Set the op start
* dn is V(s1) - V(s2) of the nodeset, scm its mean.
.param dn=0 scm=0.45
.nodeset v(xdut.s1)={scm+dn/2} v(xdut.s2)={scm-dn/2}

.control
set num_threads=1

* Stop on a point other than 1, 2 or 3, which would otherwise run point 3
if point_checked <> 1 & point_checked <> 2 & point_checked <> 3
  echo "zin.sp: point must be 1, 2 or 3"
  quit 1
end

* Run the symmetric start
op
let ds = v(xdut.s1) - v(xdut.s2)
echo "$&ds" > zin_dc.txt
set ds_sym = $&ds
let idd_ma = -1000 * i(vdd)
let vgate_err_mv = 1000 * max(abs(v(xdut.g1) - v(vg)), abs(v(xdut.g2) - v(vg)))
print idd_ma vgate_err_mv
let vs1 = v(xdut.s1)
alterparam scm=$&vs1

* Run the skewed starts
alterparam dn=0.1
reset
op
let ds = v(xdut.s1) - v(xdut.s2)
echo "$&ds" >> zin_dc.txt
set ds_up = $&ds
alterparam dn=-0.3
reset
op
let ds = v(xdut.s1) - v(xdut.s2)
echo "$&ds" >> zin_dc.txt
set ds_down = $&ds

* Print the spread of the DC states
compose states values $ds_sym $ds_up $ds_down
let vs_diff_mv = 1000 * (vecmax(abs(states)) - vecmin(abs(states)))
print vs_diff_mv

* Sweep Z_in from the symmetric start
alterparam dn=0
reset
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
