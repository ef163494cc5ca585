* adc driver: rail-to-rail follower with offset trim

.subckt adc_driver vdd vss vddd in out vcm ibias ibtrim trim0 trim1 trim2 trim3 trim4 sleep sleep_n
xbuf vdd vss in out out ibias trima trimb sleep_n buf_ota

* TRIM
xdac vdd vss vcm ibtrim b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n trima trimb sleep sleep_n trim_dac
xshift0 vdd vss vddd trim0 b0 b0n level_shift
xshift1 vdd vss vddd trim1 b1 b1n level_shift
xshift2 vdd vss vddd trim2 b2 b2n level_shift
xshift3 vdd vss vddd trim3 b3 b3n level_shift
xshift4 vdd vss vddd trim4 b4 b4n level_shift

* WIRE ESTIMATES
* trim lines run about 60 um from the DAC into the summing nodes
cwire_trima trima vss 8f
cwire_trimb trimb vss 8f
* bit lines from the shifters to the DAC switches, about 30 um each
cwire_b0 b0 vss 3f
cwire_b1 b1 vss 3f
cwire_b2 b2 vss 3f
cwire_b3 b3 vss 3f
cwire_b4 b4 vss 3f
cwire_b0n b0n vss 3f
cwire_b1n b1n vss 3f
cwire_b2n b2n vss 3f
cwire_b3n b3n vss 3f
cwire_b4n b4n vss 3f
.ends adc_driver
