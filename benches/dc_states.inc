* DC states of the block by continuation
* The caller names the output file in the variable dc_file. Each branch starts from a forcing current of 2 mA
* into one source node and out of the other, more than one side of the block carries, so that a latch starts
* past its fold on the side of the forcing. The sweep then follows that branch down to zero forcing. The op
* from the symmetric start runs last, so its plot stays current for the caller.
Idc_force xdut.s2 xdut.s1 dc 0

.control
* Start the file
echo "# V(s1) - V(s2) in V: forced start and end of each branch, then the symmetric op" > $dc_file

* Follow the branch forced up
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

* Solve from the symmetric start
op
let dc_diff = v(xdut.s1) - v(xdut.s2)
echo "symmetric $&dc_diff" >> $dc_file
.endc
