* PIXELS
* As in the read bench: both photodiodes are reset well before the first row,
* the mid-scale one is discharged to about half of full scale, and both keep
* 1 pA. The dark pixel's row starts at first_row and the mid-scale one's 10 us
* later.
xdark vdd 0 rst_dark sel_dark pd_dark col pixel3t
cpd_dark pd_dark 0 10f
ipd_dark pd_dark 0 1p
xmid vdd 0 rst_mid sel_mid pd_mid col pixel3t
cpd_mid pd_mid 0 10f
ipd_mid pd_mid 0 pwl(0 1p {first_row-21.2u} 1p {first_row-21.19u} {integrate} {first_row-20.21u} {integrate} {first_row-20.2u} 1p)
.param integrate=7n

* The photodiodes float between resets, and at the default chgtol of 1e-14 C
* the step control ignores their charge of about 33 fC, so the reset edges
* are integrated differently whenever anything else in the deck changes.
.option chgtol=1e-18

vsel_dark sel_dark_drive 0 pwl(0 0 {first_row} 0 {first_row+5n} {vdd} {first_row+9.5u} {vdd} {first_row+9.505u} 0)
rsel_dark sel_dark_drive sel_dark 1k
vrst_dark rst_dark_drive 0 pwl(0 {vdd} {first_row-21.9u} {vdd} {first_row-21.895u} 0 {first_row-21.4u} 0 {first_row-21.395u} {vdd}
+ {first_row+2.2u} {vdd} {first_row+2.205u} 0 {first_row+3.2u} 0 {first_row+3.205u} {vdd})
rrst_dark rst_dark_drive rst_dark 1k
vsel_mid sel_mid_drive 0 pwl(0 0 {first_row+10u} 0 {first_row+10.005u} {vdd} {first_row+19.5u} {vdd} {first_row+19.505u} 0)
rsel_mid sel_mid_drive sel_mid 1k
vrst_mid rst_mid_drive 0 pwl(0 {vdd} {first_row-21.9u} {vdd} {first_row-21.895u} 0 {first_row-21.4u} 0 {first_row-21.395u} {vdd}
+ {first_row+12.2u} {vdd} {first_row+12.205u} 0 {first_row+13.2u} 0 {first_row+13.205u} {vdd})
rrst_mid rst_mid_drive rst_mid 1k
