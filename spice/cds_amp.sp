* CDS gain stage of the column

* TRANSMISSION GATE
.subckt cds_gate vdd vss a b on on_n
xn a on b vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xp a on_n b vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends cds_gate

* CLOCK INVERTER
.subckt cds_inverter vdd vss in out
xn out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xp out in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends cds_inverter

* SWITCHES AND CAPACITORS
* Split from the OTA so that a loop bench can open the path into inn.
.subckt cds_network vdd vss col vref phi1 phi1e phi2 phic vg out
xinv1 vdd vss phi1 phi1_n cds_inverter
xinv2 vdd vss phi1e phi1e_n cds_inverter
xinv3 vdd vss phi2 phi2_n cds_inverter
xinv4 vdd vss phic phic_n cds_inverter

xsample vdd vss col x phic phic_n cds_gate
xreset vdd vss vg out phi1e phi1e_n cds_gate
xdark vdd vss y vref phi1 phi1_n cds_gate
xclose vdd vss y out phi2 phi2_n cds_gate

* Top plates face vg, so the bottom-plate parasitics land on driven nodes.
xcin1 vg x cap_cmim w=18.2u l=18.2u
xcin2 vg x cap_cmim w=18.2u l=18.2u
xcf1 vg y cap_cmim w=18.2u l=18.2u

* wire and bottom-plate load estimates (parasitics)
cwire_x x vss 50f
cwire_vg vg vss 10f
cwire_y y vss 30f
cwire_out out vss 20f
.ends cds_network

* CDS AMPLIFIER
.subckt cds_amp vdd vss col vcm vref phi1 phi1e phi2 phic ibias out sleep_n
xnetwork vdd vss col vref phi1 phi1e phi2 phic vg out cds_network
xota vdd vss vcm vg out ibias sleep_n cds_ota
.ends cds_amp
