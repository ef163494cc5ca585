eclipse: saturated pixels from 10 nA to sunlight must read near full scale
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5 rowstart=0
.include benches/column_fixture.sp

* PHOTODIODES
* The light is a current into 10 fF. It fades as the junction comes within
* 0.5 V of forward bias, where the diode takes it, so a saturated photodiode
* settles there instead of running away. 20 uA is about a sun image at f/2
* on a 25 um2 pixel.
.func photo(v, light) {light*(1-exp(-max(v+0.5, 0)/0.05))}

* three saturated pixels read in turn, rows from 0, 10 and 20 us
xweak vdd 0 rst_weak sel_weak pd_weak col pixel3t
cpd_weak pd_weak 0 10f
bpd_weak pd_weak 0 i={photo(v(pd_weak), 10n)}
xstrong vdd 0 rst_strong sel_strong pd_strong col pixel3t
cpd_strong pd_strong 0 10f
bpd_strong pd_strong 0 i={photo(v(pd_strong), 1u)}
xsun vdd 0 rst_sun sel_sun pd_sun col pixel3t
cpd_sun pd_sun 0 10f
bpd_sun pd_sun 0 i={photo(v(pd_sun), 20u)}

vsel_weak sel_weak_drive 0 pwl(0 0 5n {vdd} 9.5u {vdd} 9.505u 0)
rsel_weak sel_weak_drive sel_weak 1k
vrst_weak rst_weak_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.205u 0 3.2u 0 3.205u {vdd})
rrst_weak rst_weak_drive rst_weak 1k
vsel_strong sel_strong_drive 0 pwl(0 0 10u 0 10.005u {vdd} 19.5u {vdd} 19.505u 0)
rsel_strong sel_strong_drive sel_strong 1k
vrst_strong rst_strong_drive 0 pwl(0 {vdd} 12.2u {vdd} 12.205u 0 13.2u 0 13.205u {vdd})
rrst_strong rst_strong_drive rst_strong 1k
vsel_sun sel_sun_drive 0 pwl(0 0 20u 0 20.005u {vdd} 29.5u {vdd} 29.505u 0)
rsel_sun sel_sun_drive sel_sun 1k
vrst_sun rst_sun_drive 0 pwl(0 {vdd} 22.2u {vdd} 22.205u 0 23.2u 0 23.205u {vdd})
rrst_sun rst_sun_drive rst_sun 1k

.ic v(pd_weak)=0 v(pd_strong)=0 v(pd_sun)=0

.control
save v(out) v(col)
let worst = 0

* COLUMN LINES OF 2 PF AND 0.5 PF
foreach line 2p 0.5p
  alterparam cline = $line
  reset
  tran 20n 30u
  meas tran out_weak find v(out) at=8u
  meas tran out_strong find v(out) at=18u
  meas tran out_sun find v(out) at=28u
  meas tran clamp_col find v(col) at=23.65u
  echo "cline $line: out_10na_v = $&out_weak out_1ua_v = $&out_strong out_20ua_v = $&out_sun clamp_col_v = $&clamp_col"
  if out_weak > worst
    let worst = out_weak
  end
  if out_strong > worst
    let worst = out_strong
  end
  if out_sun > worst
    let worst = out_sun
  end
end

echo "out_v = $&worst"
.endc
.end
