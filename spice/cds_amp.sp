* CDS gain stage of the column

* The switches and capacitors are the leaf cds_network, apart from the OTA so
* that a loop bench can open the path into inn.
.subckt cds_amp vdd vss col vcm vref phi1 phi1e phi2 phic ibias out sleep_n
xnetwork vdd vss col vref phi1 phi1e phi2 phic vg out cds_network
xota vdd vss vcm vg out ibias sleep_n cds_ota
.ends cds_amp
