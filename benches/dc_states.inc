* DC states of the block by continuation

* Force current into s1 and out of s2
Idc_force xdut.s2 xdut.s1 dc 0

.control
* Start the file that the caller names in dc_file
echo "# V(s1) - V(s2) in V: forced start and end of each branch, then the symmetric op" > $dc_file

* Follow the branch forced up
* 2 mA is more than one side of the block carries, so a latch starts past its fold on this side.
dc Idc_force 2m 0 -200u
let dc_diff = v(xdut.s1) - v(xdut.s2)
let dc_forced = dc_diff[0]
let dc_end = dc_diff[length(dc_diff) - 1]
echo "up $&dc_forced $&dc_end" >> $dc_file

* Follow the branch forced down
dc Idc_force -2m 0 200u
let dc_diff = v(xdut.s1) - v(xdut.s2)
let dc_forced = dc_diff[0]
let dc_end = dc_diff[length(dc_diff) - 1]
echo "down $&dc_forced $&dc_end" >> $dc_file

* Solve from the symmetric start last, so that the caller reads this op's plot
op
let dc_diff = v(xdut.s1) - v(xdut.s2)
echo "symmetric $&dc_diff" >> $dc_file
.endc
