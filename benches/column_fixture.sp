* shared testbench fixture: supplies, references, row clocks and trim code
* Every source reaches the column through 1 kOhm with 5 ns edges.

.param code=16 vcm_level=1.2
.param edge=5n row=10u cline=2p

* With every clock low the switched-capacitor nodes have no DC path, so a
* 1 TOhm shunt on each node gives the operating point one.
.option rshunt=1e12

* Those nodes then sit wherever the shunt and the switch leakage balance, and
* the open CDS OTA multiplies vg by its gain. At fast with mismatch some
* samples found no operating point, so the three nodes start from a held
* charge instead. vg sits 0.1 V below vcm, which puts the CDS output at the
* top rail as after a long idle, and both outer plates sit at vref.
.ic v(xcolumn.xcds.vg)={vcm_level-0.1}
.ic v(xcolumn.xcds.xnetwork.x)={vref_level} v(xcolumn.xcds.xnetwork.y)={vref_level}

* SUPPLIES
vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vddd}

* REFERENCES
vvcm vcm_drive 0 {vcm_level}
rvcm vcm_drive vcm 1k
vvref vref_drive 0 {vref_level}
rvref vref_drive vref 1k

* ROW CLOCKS
vphi1 phi1_drive 0 pulse(0 {vdd} {rowstart+0.1u} {edge} {edge} {1.9u-edge} {row})
rphi1 phi1_drive phi1 1k
vphi1e phi1e_drive 0 pulse(0 {vdd} {rowstart+0.1u} {edge} {edge} {1.88u-edge} {row})
rphi1e phi1e_drive phi1e 1k
vphi2 phi2_drive 0 pulse(0 {vdd} {rowstart+2.05u} {edge} {edge} {7.45u-edge} {row})
rphi2 phi2_drive phi2 1k
vphic phic_drive 0 pulse(0 {vdd} {rowstart+1n} {edge} {edge} {3.7u-edge} {row})
rphic phic_drive phic 1k

* TRIM CODE
vtrim0 trim0_drive 0 {vddd*(floor(code/1)-2*floor(code/2))}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {vddd*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 {vddd*(floor(code/4)-2*floor(code/8))}
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 {vddd*(floor(code/8)-2*floor(code/16))}
rtrim3 trim3_drive trim3 1k
vtrim4 trim4_drive 0 {vddd*(floor(code/16)-2*floor(code/32))}
rtrim4 trim4_drive trim4 1k

* SLEEP
* Held low. The pulse is flat so that the standby bench can move it with alter.
vsleep sleep_drive 0 pulse(0 0 1 {edge} {edge} 1 2)
rsleep sleep_drive sleep 1k

* COLUMN AND LOADS
xcolumn vdd 0 vddd col vcm vref phi1 phi1e phi2 phic trim0 trim1 trim2 trim3 trim4 sleep out column
ccolumn col 0 {cline}
cadc out 0 2p
