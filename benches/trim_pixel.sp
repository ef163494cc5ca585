* trim fixture: one pixel selected and held in reset, vref at 1.5 V
.param vref_level=1.5 rowstart=0
xpixel vdd 0 rst_n sel pd col pixel3t
cpd pd 0 10f
vsel sel_drive 0 {vdd}
rsel sel_drive sel 1k
vrst rst_drive 0 0
rrst rst_drive rst_n 1k
