* kamfe bias distribution: output currents, output resistance, VR2, supply current and start-up
.include ../spice/kamfe_bias.spice
.param ramp=10u

* supply ramp for the start-up run, held at vdd for the operating point
vsupply vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vground vssa 0 0
vground_input vssi 0 0
vsupply_bias vdd_bias vdda 0

* reference current from the tester, with its source resistance
iref_source vdda iref 10u
rref_source vdda iref 10meg

* settle low in the operating point, and high through the start-up run as in reset
vsettle settle_far 0 dc 0 pwl(0 0 {ramp} {vdd})
rsettle settle_far settle 1k

* drain shifts, 0 V here and +-0.2 V in the output-resistance runs
vshift_core ibias_core core_in 0
vshift_pzamp ibias_pzamp pzamp_in 0
vshift_shaper ibias_shaper shaper_in 0
vshift_blr ibias_blr blr_in 0
vshift_disc ibias_disc disc_in 0

* bias diode stand-ins of the blocks
xdiode_core core_in core_in vssa vssi sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdiode_pzamp pzamp_in pzamp_in vssa vssi sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdiode_shaper shaper_in shaper_in vssa vssi sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdiode_blr blr_in blr_in vssa vssi sg13_lv_nmos w=4u l=8u ng=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode_disc disc_in disc_in vssa vssi sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pole-zero amplifier input stand-in on VR2
cvr2_load vr2 0 0.1p

xbias iref settle vr2 ibias_core ibias_pzamp ibias_shaper ibias_blr ibias_disc vdd_bias vssa vssi kamfe_bias

.options method=gear reltol=1e-4
.save v(vdda) v(vr2) v(xbias.vr2_raw) v(iref) i(vsupply_bias) i(vshift_core) i(vshift_pzamp) i(vshift_shaper) i(vshift_blr) i(vshift_disc)

.control

* nominal outputs
op
let core_ua = i(vshift_core)*1e6
let pzamp_ua = i(vshift_pzamp)*1e6
let shaper_ua = i(vshift_shaper)*1e6
let blr_ua = i(vshift_blr)*1e6
let disc_ua = i(vshift_disc)*1e6
let vr2_v = v(vr2)
let supply_ua = -i(vsupply_bias)*1e6
let overhead_ua = supply_ua - core_ua - pzamp_ua - shaper_ua - blr_ua - disc_ua
let iref_v = v(iref)
let vr2_filter_shift_mv = (v(vr2) - v(xbias.vr2_raw))*1000
print vr2_filter_shift_mv
print core_ua pzamp_ua shaper_ua blr_ua disc_ua vr2_v iref_v supply_ua overhead_ua
set core = $&core_ua
set pzamp = $&pzamp_ua
set shaper = $&shaper_ua
set blr = $&blr_ua
set disc = $&disc_ua
set vr2 = $&vr2_v

* drains 0.2 V higher
alter vshift_core dc=0.2
alter vshift_pzamp dc=0.2
alter vshift_shaper dc=0.2
alter vshift_blr dc=0.2
alter vshift_disc dc=0.2
op
let core_high_pct = (i(vshift_core)*1e6/$core - 1)*100
let pzamp_high_pct = (i(vshift_pzamp)*1e6/$pzamp - 1)*100
let shaper_high_pct = (i(vshift_shaper)*1e6/$shaper - 1)*100
let blr_high_pct = (i(vshift_blr)*1e6/$blr - 1)*100
let disc_high_pct = (i(vshift_disc)*1e6/$disc - 1)*100
print core_high_pct pzamp_high_pct shaper_high_pct blr_high_pct disc_high_pct

* drains 0.2 V lower
alter vshift_core dc=-0.2
alter vshift_pzamp dc=-0.2
alter vshift_shaper dc=-0.2
alter vshift_blr dc=-0.2
alter vshift_disc dc=-0.2
op
let core_low_pct = (i(vshift_core)*1e6/$core - 1)*100
let pzamp_low_pct = (i(vshift_pzamp)*1e6/$pzamp - 1)*100
let shaper_low_pct = (i(vshift_shaper)*1e6/$shaper - 1)*100
let blr_low_pct = (i(vshift_blr)*1e6/$blr - 1)*100
let disc_low_pct = (i(vshift_disc)*1e6/$disc - 1)*100
print core_low_pct pzamp_low_pct shaper_low_pct blr_low_pct disc_low_pct
alter vshift_core dc=0
alter vshift_pzamp dc=0
alter vshift_shaper dc=0
alter vshift_blr dc=0
alter vshift_disc dc=0

* start-up from the supply ramp
tran 20n 400u 0 200n uic
let core_t = i(vshift_core)*1e6
let pzamp_t = i(vshift_pzamp)*1e6
let shaper_t = i(vshift_shaper)*1e6
let blr_t = i(vshift_blr)*1e6
let disc_t = i(vshift_disc)*1e6
let core_threshold = $core*0.99
set core_threshold = $&core_threshold
let pzamp_threshold = $pzamp*0.99
set pzamp_threshold = $&pzamp_threshold
let shaper_threshold = $shaper*0.99
set shaper_threshold = $&shaper_threshold
let blr_threshold = $blr*0.99
set blr_threshold = $&blr_threshold
let disc_threshold = $disc*0.99
set disc_threshold = $&disc_threshold
let vr2_threshold = $vr2*0.99
set vr2_threshold = $&vr2_threshold
meas tran core_up when core_t=$core_threshold rise=1
meas tran pzamp_up when pzamp_t=$pzamp_threshold rise=1
meas tran shaper_up when shaper_t=$shaper_threshold rise=1
meas tran blr_up when blr_t=$blr_threshold rise=1
meas tran disc_up when disc_t=$disc_threshold rise=1
meas tran vr2_up when v(vr2)=$vr2_threshold rise=1
let core_up_us = core_up*1e6
let pzamp_up_us = pzamp_up*1e6
let shaper_up_us = shaper_up*1e6
let blr_up_us = blr_up*1e6
let disc_up_us = disc_up*1e6
let vr2_up_us = vr2_up*1e6
print core_up_us pzamp_up_us shaper_up_us blr_up_us disc_up_us vr2_up_us
.endc
.end
