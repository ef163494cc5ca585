* follower: the pixel's source follower into the column sink, swept at DC

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 ib_load ib_cds ib_buf ib_trim 0 vdd bias_gen
xsink_cds ib_cds ib_cds 0 0 sg13_hv_nmos w=20u l=5u ng=1 m=1
xsink_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xsink_trim ib_trim ib_trim 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* COLUMN SINK
* phi2 is low, so the eclipse clamp is off as in the signal sample.
xload 0 col ib_load vdd vcm phi2 col_load
vvcm vcm_drive 0 1.2
rvcm vcm_drive vcm 1k
vphi2 phi2_drive 0 0
rphi2 phi2_drive phi2 1k
ccolumn col 0 2p

* PIXEL
* The photodiode is swept from 1.5 V below the supply to 0.1 V above it.
xpixel vdd 0 rst_n sel pd col pixel3t
vpd pd_drive vdd 0
rpd pd_drive pd 1k
vsel sel_drive 0 {vdd}
rsel sel_drive sel 1k
vrst rst_drive 0 {vdd}
rrst rst_drive rst_n 1k

.control
dc vpd -1.5 0.1 0.01
wrdata follower.txt v(pd) v(col)
.endc
