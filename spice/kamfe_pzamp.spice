* kamfe real-pole amplifier
.subckt kamfe_pzamp vg2 drive pzout vr2 trim2 trim1 trim0 ibias vdda vssa vddd vssd vssi

* The amplifier's output has its own pin, joined to pzout by the channel, so that the
* stability bench can break the loop there.
xota vr2 vg2 drive ibias vdda vssa vssi kamfe_ota

* feedback resistor, 441 kOhm
* 13 % short of 0.5 us on 1 pF, so that the middle trim code 3 peaks at 1.0 us at typical
* with the amplifiers' delay and the shaper's output pole
xrf2 pzout vg2 vssi rppd w=0.5u l=858.0u b=0

* feedback capacitor, (0.8 + 0.0575 code) pF
xcf2 pzout vg2 cap_cmim w=23.04u l=23.04u

* trim units of 57.5 fF, binary weighted
* The switches sit on the virtual-ground side, where the level is fixed at vr2, so their
* resistance does not move with the signal. An open unit's plate is tied to vssa: left
* floating it follows pzout below ground on large pulses, and the open switch passes charge.
xcu0 pzout unit0 cap_cmim w=6.14u l=6.14u
xcu1a pzout unit1 cap_cmim w=6.14u l=6.14u
xcu1b pzout unit1 cap_cmim w=6.14u l=6.14u
xcu2a pzout unit2 cap_cmim w=6.14u l=6.14u
xcu2b pzout unit2 cap_cmim w=6.14u l=6.14u
xcu2c pzout unit2 cap_cmim w=6.14u l=6.14u
xcu2d pzout unit2 cap_cmim w=6.14u l=6.14u

* trim switches
* Level shift: the gates swing the sequencer's full vddd rail, so 10 mV of digital rail
* bounce leaves each switch on or off.
* 2 um gives about 1 kOhm, a few ns with 0.23 pF
xms0 unit0 trim0 vg2 vssi sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1 unit1 trim1 vg2 vssi sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2 unit2 trim2 vg2 vssi sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ties of open units
* Level shift: gates from the vddd inverters, sources on vssa, for the same reason.
xmtie0 unit0 trim0_n vssa vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie1 unit1 trim1_n vssa vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie2 unit2 trim2_n vssa vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim inverters, on the digital rails
xminv0n trim0_n trim0 vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv0p trim0_n trim0 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv1n trim1_n trim1 vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv1p trim1_n trim1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv2n trim2_n trim2 vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv2p trim2_n trim2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cw_unit0 unit0 vssa 1f
cw_unit1 unit1 vssa 1f
cw_unit2 unit2 vssa 1f
cw_trim0_n trim0_n vssa 0.5f
cw_trim1_n trim1_n vssa 0.5f
cw_trim2_n trim2_n vssa 0.5f
.ends kamfe_pzamp
