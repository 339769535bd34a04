* Analytic RLC written with wrdata, as the zin testbenches write Z
* Run ngspice -b rlc.cir in this folder to write rlc_z.txt and rlc_fine.txt again.

I1 inn inp dc 0 ac 1
L1 inp mid 5n
R1 mid inn 5
R2 inp inn 5k
C1 inp inn 0.563p
R0 inn 0 1

.control
* Write the decade sweep, then append the 2.0 GHz point after a blank line
ac dec 20 10meg 10g
let z = v(inp) - v(inn)
wrdata rlc_z.txt z
set appendwrite
echo >> rlc_z.txt
ac lin 1 2g 2g
let z = v(inp) - v(inn)
wrdata rlc_z.txt z
unset appendwrite

* Write the fine sweep around f0
ac lin 41 2.97g 3.02g
let z = v(inp) - v(inn)
wrdata rlc_fine.txt z
.endc
.end
