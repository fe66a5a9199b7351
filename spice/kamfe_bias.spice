* kamfe bias distribution
.subckt kamfe_bias iref settle vr2 ibias_core ibias_pzamp ibias_shaper ibias_blr ibias_disc vdda vssa vssi

* reference input, 10 uA from the bench
* 2/6 um fingers are the unit of every mirror below, 1 uA each.
* The NMOS pair is cascoded because an sg13_lv NMOS gains about 7 % between the 0.3 V of its
* diode and the 0.7 V at pgate; the PMOS outputs move by 0.3 % for 0.2 V and need none.
* The reference pair is drawn at four times the gate area of the units, because its 1/f
* noise reaches VR2 through pgate.
xmref reference reference vssa vssi sg13_lv_nmos w=40u l=12u ng=20 as=13.6p ad=13.6p ps=88u pd=88u
xmrefc iref iref reference vssi sg13_lv_nmos w=20u l=2u ng=10 as=6.8p ad=6.8p ps=44u pd=44u
xmsink sink reference vssa vssi sg13_lv_nmos w=40u l=12u ng=20 as=13.6p ad=13.6p ps=88u pd=88u
xmsinkc pgate iref sink vssi sg13_lv_nmos w=20u l=2u ng=10 as=6.8p ad=6.8p ps=44u pd=44u
xmpdiode pgate pgate vdda vdda sg13_lv_pmos w=20u l=6u ng=10 as=6.8p ad=6.8p ps=44u pd=44u

* block currents
xmcore ibias_core pgate vdda vdda sg13_lv_pmos w=20u l=6u ng=10 as=6.8p ad=6.8p ps=44u pd=44u
* Each amplifier takes 10 uA: at 5 uA its input pair's thermal noise gave about 140 e of the
* ENC at fast.
xmpzamp ibias_pzamp pgate vdda vdda sg13_lv_pmos w=20u l=6u ng=10 as=6.8p ad=6.8p ps=44u pd=44u
xmshaper ibias_shaper pgate vdda vdda sg13_lv_pmos w=20u l=6u ng=10 as=6.8p ad=6.8p ps=44u pd=44u
xmblr ibias_blr pgate vdda vdda sg13_lv_pmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdisc ibias_disc pgate vdda vdda sg13_lv_pmos w=10u l=6u ng=5 as=3.4p ad=3.4p ps=22u pd=22u

* VR2, 5 uA into 90 kOhm
* The level follows rppd at +-10 %, which the pole-zero amplifier's input range takes.
* VR2 reaches shout with a gain of 4.6 from the restorer's corner up to the shaper's band, so
* its source has the units' W/L at four times their gate area, for its 1/f noise. That
* source carries 0.3 % less than five units, and the resistor is 0.3 % longer for it.
xmvr2 vr2_raw pgate vdda vdda sg13_lv_pmos w=20u l=12u ng=10 as=6.8p ad=6.8p ps=44u pd=44u
xrvr2 vr2_raw vssa vssi rppd w=0.5u l=176.1u b=0

* VR2 filter
* 16 MOhm on 40 pF puts the corner at 250 Hz, below the restorer's corner (about 340 Hz),
* because VR2 reaches the output with a gain of 4.6 from that corner up to the shaper's band.
* At 2 kHz on 20 pF the filter's own kT/C and the mirrors' 1/f noise gave about 145 e of the
* ENC at fast.
xrfilter vr2_raw vr2 vssi rppd w=0.5u l=30768u b=0
* Eight units of 5 pF, because the kit allows at most 5625 um2 of MIM in one device (MIM.g).
xcfilter1 vr2 vssa cap_cmim w=57.735u l=57.735u
xcfilter2 vr2 vssa cap_cmim w=57.735u l=57.735u
xcfilter3 vr2 vssa cap_cmim w=57.735u l=57.735u
xcfilter4 vr2 vssa cap_cmim w=57.735u l=57.735u
xcfilter5 vr2 vssa cap_cmim w=57.735u l=57.735u
xcfilter6 vr2 vssa cap_cmim w=57.735u l=57.735u
xcfilter7 vr2 vssa cap_cmim w=57.735u l=57.735u
xcfilter8 vr2 vssa cap_cmim w=57.735u l=57.735u

* filter bypass while settle is high
* VR2 starts from ground, and with the 250 Hz corner alone it would still be about 0.2 V short when
* reset is released at slow. Off, the switch has VR2 on both sides and its gate 0.45 V below
* them, so it leaks about 1 uV across the filter at fast.
* Level shift: the gate takes settle at the vddd level, which only has to turn the switch
* fully on or off.
xmbypass vr2_raw settle vr2 vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
cw_pgate pgate vssa 5f
cw_iref iref vssa 2f
cw_reference reference vssa 2f
cw_sink sink vssa 1f
cw_vr2_raw vr2_raw vssa 2f
.ends kamfe_bias
