* column readout: load, CDS stage, ADC driver and bias

.subckt column vdd vss vddd col vcm vref phi1 phi1e phi2 phic trim0 trim1 trim2 trim3 trim4 sleep out
xbias vdd vss ib_load ib_cds ib_buf ib_trim sleep_hv sleep_hv_n bias_gen
xload vss col ib_load vdd vcm phi2 col_load
xcds vdd vss col vcm vref phi1 phi1e phi2 phic ib_cds cds_out sleep_hv_n cds_amp
xdriver vdd vss vddd cds_out out vcm ib_buf ib_trim trim0 trim1 trim2 trim3 trim4 sleep_hv sleep_hv_n adc_driver

* SLEEP
* Every hold takes sleep_hv or sleep_hv_n from the inverter chain in
* sleep_drive, which also pulls the shifter asleep while vddd is absent.
xshift_sleep vdd vss vddd sleep sleep_shifted sleep_shifted_n level_shift
xsleep vdd vss vddd sleep_shifted sleep_shifted_n sleep_hv sleep_hv_n sleep_drive

* WIRE ESTIMATES
* bias lines run the length of the macro, about 150 um at 0.1 fF/um
cwire_ib_load ib_load vss 15f
cwire_ib_cds ib_cds vss 15f
cwire_ib_buf ib_buf vss 15f
cwire_ib_trim ib_trim vss 15f
cwire_cds_out cds_out vss 20f
cwire_sleep_hv sleep_hv vss 15f
cwire_sleep_hv_n sleep_hv_n vss 15f
.ends column
