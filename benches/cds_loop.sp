cds_amp loop gain in phi1, phi2 and phi2 with the column switch open
.param vdd=3.3
.include spice/cds_amp.sp
.include spice/adc_driver.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xbias vdd 0 ib_load ib_ota ib_buf ib_trim 0 vdd bias_gen

* REFERENCES
vcm_source vcm_s 0 1.2
rcm vcm_s vcm 1k
vref_source vref_s 0 2.5
rref vref_s vref 1k

* CLOCKS
vphi1 phi1_s 0 0
vphi1e phi1e_s 0 0
vphi2 phi2_s 0 0
vphic phic_s 0 0
vsel sel_s 0 {vdd}
vrst rst_s 0 0
rphi1 phi1_s phi1 1k
rphi1e phi1e_s phi1e 1k
rphi2 phi2_s phi2 1k
rphic phic_s phic 1k
rsel sel_s sel 1k
rrst rst_s rst_n 1k

* PIXEL AND COLUMN LINE
xpixel vdd 0 rst_n sel pd col pixel3t
cpd pd 0 10f
xload 0 col ib_load vdd vcm phi2 col_load
ccol col 0 2p

* AMPLIFIER WITH THE LOOP OPEN AT INN
xnetwork vdd 0 col vref phi1 phi1e phi2 phic vg out cds_network
* With phic open nothing else sets the column plate of Cin in the operating
* point, so it is held at the column level that it sampled.
rkeep xnetwork.x col 1t
xota vdd 0 vcm inn out ib_ota vdd cds_ota
lbreak vg inn 1meg
cinject inn inject 1
vinject inject 0 dc 0 ac 1

* The dummy OTA gives vg the input load that the open loop takes away from it.
* Its own bias_gen keeps the real one's load unchanged.
xdummy vdd 0 vcm vg dummy_out ib_dummy vdd cds_ota
cdummy dummy_out 0 0.2p
xbias_dummy vdd 0 dummy_ib_load ib_dummy dummy_ib_buf dummy_ib_trim 0 vdd bias_gen
xsink_load dummy_ib_load dummy_ib_load 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_buf dummy_ib_buf dummy_ib_buf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xsink_trim dummy_ib_trim dummy_ib_trim 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* DC SERVO
* In phi2 nothing but Cf closes the loop, so a 1 GOhm servo sets the output level.
vtarget target 0 1.5
eservo servo vcm out target 1
rservo servo vg 1g

* ADC DRIVER AT MID CODE AS THE LOAD
xdriver vdd 0 vddd out adc_in vcm ib_buf ib_trim 0 0 0 0 vddd 0 vdd adc_driver
cadc adc_in 0 2p

* The operating point of every state is solved inside its ac run, about 8 s
* with gmin stepping, so no separate op precedes it.
.csparam supply={vdd}

.control
let phase1 = vector(7) * 0
let phase2 = vector(7) * 0
let switch = vector(7) * 0
let level = vector(7) * 0
let phase1[0] = 1
let switch[0] = 1
let level[0] = 1.2
let phase2[1] = 1
let phase2[2] = 1
let phase2[3] = 1
let switch[1] = 1
let switch[2] = 1
let switch[3] = 1
let level[1] = 0.5
let level[2] = 1.5
let level[3] = 2.5
let phase2[4] = 1
let phase2[5] = 1
let phase2[6] = 1
let level[4] = 0.5
let level[5] = 1.5
let level[6] = 2.5
let margin = vector(7) * 0
let crossover = vector(7) * 0
set high = "$&supply"

let index = 0
while index < 7
  alter vphi1 dc = 0
  alter vphi1e dc = 0
  alter vphi2 dc = 0
  alter vphic dc = 0
  if phase1[index] > 0
    alter vphi1 dc = $high
    alter vphi1e dc = $high
  end
  if phase2[index] > 0
    alter vphi2 dc = $high
  end
  if switch[index] > 0
    alter vphic dc = $high
  end
  let target_level = level[index]
  alter vtarget dc = target_level
  ac dec 40 10k 2g
  let loop = -v(vg) / v(inn)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  meas ac fc when loop_db = 0 fall = 1
  meas ac phase_c find loop_phase at = fc
  let margin[index] = 180 + phase_c
  let crossover[index] = fc / 1e6
  destroy
  let index = index + 1
end

print margin crossover
let pm_phi1 = margin[0]
let pm_phi2 = min(margin[1], min(margin[2], margin[3]))
let pm_open = min(margin[4], min(margin[5], margin[6]))
let pm_all = min(pm_phi1, min(pm_phi2, pm_open))
let fc_open = crossover[5]
echo "pm_phi1_deg = $&pm_phi1"
echo "pm_phi2_deg = $&pm_phi2"
echo "pm_phic_open_deg = $&pm_open"
echo "fc_phic_open_mhz = $&fc_open"
echo "pm_deg = $&pm_all"
.endc
.end
