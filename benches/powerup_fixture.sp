* vdd and the references ramp in 10 us. vddd stays at 0 V until 30 us and
* comes up in 2 us, with sleep low and the trim register at its reset code
* 16. The row clocks start at 12 us on the 10 us grid.
.include benches/standby_pixels.sp
.csparam supply={vdd} logic_supply={vddd} vcm_final={vcm_level} vref_final={vref_level}

* The column fixture's held charges on the CDS nodes stand for a long idle
* with the supplies up. Here everything starts from 0 V, so they do too.
.ic v(xcolumn.xcds.vg)=0
.ic v(xcolumn.xcds.xnetwork.x)=0 v(xcolumn.xcds.xnetwork.y)=0

.control
set noaskquit
save v(col) v(out) i(vsupply) i(vsupplyd)
alter @vsupply[pwl] = [ 0 0 10u $&supply ]
alter @vvcm[pwl] = [ 0 0 10u $&vcm_final ]
alter @vvref[pwl] = [ 0 0 10u $&vref_final ]
alter @vsupplyd[pwl] = [ 0 0 30u 0 32u $&logic_supply ]
alter @vtrim4[pwl] = [ 0 0 30u 0 32u $&logic_supply ]
.endc
