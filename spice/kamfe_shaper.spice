* kamfe shaper
.subckt kamfe_shaper pzout drive loop shout vhold trim2 trim1 trim0 ibias vdda vssa vddd vssd vssi

* The amplifier's output has its own pin, joined to loop by the channel, so that the
* stability bench can break the loop there.
xota vhold sum drive ibias vdda vssa vssi kamfe_ota

* resistors, R1 48.5 kOhm, R3 224 kOhm, R2 38.9 kOhm
* The DC gain is -R3/R1 = -4.6 about vhold. R2/R1 = 0.8 needs the smallest C1/C2 for two
* real poles, so the shape does not move with the resistor ratio to first order. The
* resistors are 13 % short of 0.5 us poles, so that the middle trim code 3 peaks at 1.0 us at
* typical with the amplifiers' delay and the output pole.
* Each resistor is two equal halves in parallel, and each capacitor two equal copies: at
* the first impedance level the resistors' own noise gave 260 e of the ENC at fast.
xr1a pzout middle vssi rppd w=0.5u l=188.6u b=0
xr1b pzout middle vssi rppd w=0.5u l=188.6u b=0
xr3a middle loop vssi rppd w=0.5u l=868.5u b=0
xr3b middle loop vssi rppd w=0.5u l=868.5u b=0
xr2a middle sum vssi rppd w=0.5u l=150.8u b=0
xr2b middle sum vssi rppd w=0.5u l=150.8u b=0

* feedback capacitor C2, 2 pF nominal: fixed 1.6 pF and 115 fF units
* C1 and C2 are (0.8 + 0.0575 code) of nominal, on the same code as Cf2.
xc2x loop sum cap_cmim w=23.04u l=23.04u
xc2y loop sum cap_cmim w=23.04u l=23.04u
xc2u0x loop c2unit0 cap_cmim w=6.14u l=6.14u
xc2u0y loop c2unit0 cap_cmim w=6.14u l=6.14u
xc2u1ax loop c2unit1 cap_cmim w=6.14u l=6.14u
xc2u1ay loop c2unit1 cap_cmim w=6.14u l=6.14u
xc2u1bx loop c2unit1 cap_cmim w=6.14u l=6.14u
xc2u1by loop c2unit1 cap_cmim w=6.14u l=6.14u
xc2u2ax loop c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2ay loop c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2bx loop c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2by loop c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2cx loop c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2cy loop c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2dx loop c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2dy loop c2unit2 cap_cmim w=6.14u l=6.14u

* C2 trim switches, on the virtual-ground side
* Level shift: the gates swing the sequencer's full vddd rail, so 10 mV of digital rail
* bounce leaves each switch on or off.
* An open unit's plate is tied to vssa, so it does not float with loop.
xms2b0 c2unit0 trim0 sum vssi sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2b1 c2unit1 trim1 sum vssi sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2b2 c2unit2 trim2 sum vssi sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shunt capacitor C1, 11.2 pF nominal: fixed 8.98 pF and 0.64 pF units
* C1 returns to vssa, not to vhold: its signal current would otherwise move the 10 pF hold
* node by a third of the signal. vhold moves only over hundreds of us, where C1 is open.
xc1x middle vssa cap_cmim w=54.66u l=54.66u
xc1y middle vssa cap_cmim w=54.66u l=54.66u
xc1u0x c1unit0 vssa cap_cmim w=14.6u l=14.6u
xc1u0y c1unit0 vssa cap_cmim w=14.6u l=14.6u
xc1u1ax c1unit1 vssa cap_cmim w=14.6u l=14.6u
xc1u1ay c1unit1 vssa cap_cmim w=14.6u l=14.6u
xc1u1bx c1unit1 vssa cap_cmim w=14.6u l=14.6u
xc1u1by c1unit1 vssa cap_cmim w=14.6u l=14.6u
xc1u2ax c1unit2 vssa cap_cmim w=14.6u l=14.6u
xc1u2ay c1unit2 vssa cap_cmim w=14.6u l=14.6u
xc1u2bx c1unit2 vssa cap_cmim w=14.6u l=14.6u
xc1u2by c1unit2 vssa cap_cmim w=14.6u l=14.6u
xc1u2cx c1unit2 vssa cap_cmim w=14.6u l=14.6u
xc1u2cy c1unit2 vssa cap_cmim w=14.6u l=14.6u
xc1u2dx c1unit2 vssa cap_cmim w=14.6u l=14.6u
xc1u2dy c1unit2 vssa cap_cmim w=14.6u l=14.6u

* C1 trim switches on the middle side
* Level shift: as for C2.
* An open unit is tied to vssa on both plates. With the switch to vssa instead, its open plate
* followed middle below ground on large pulses.
* 8 um keeps 2.56 pF within about 3 ns
xms1b0 c1unit0 trim0 middle vssi sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xms1b1 c1unit1 trim1 middle vssi sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xms1b2 c1unit2 trim2 middle vssi sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ties of open units
* Level shift: gates from the vddd inverters, sources on vssa, for the same reason.
xmtie2b0 c2unit0 trim0_n vssa vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie2b1 c2unit1 trim1_n vssa vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie2b2 c2unit2 trim2_n vssa vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie1b0 c1unit0 trim0_n vssa vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie1b1 c1unit1 trim1_n vssa vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie1b2 c1unit2 trim2_n vssa vssi sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim inverters, on the digital rails
xminv0n trim0_n trim0 vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv0p trim0_n trim0 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv1n trim1_n trim1 vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv1p trim1_n trim1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv2n trim2_n trim2 vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv2p trim2_n trim2 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output pole, 15 kOhm on 2.67 pF (4 MHz)
* The amplifier's output stage is unfiltered above the loop's bandwidth, and it left 390 e of
* the ENC above 10 MHz at fast. The pole sits outside the loop, so the restorer and the
* discriminator see the filtered node. The 2.67 pF holds the resistor's own kT/C to about 50 e.
xrpole loop shout vssi rppd w=0.5u l=28.8u b=0
xcpole shout vssa cap_cmim w=42.2u l=42.2u

* wire loads
cw_loop loop vssa 2f
cw_middle middle vssa 3f
cw_sum sum vssa 2f
cw_c2unit0 c2unit0 vssa 1f
cw_c2unit1 c2unit1 vssa 1f
cw_c2unit2 c2unit2 vssa 1f
cw_c1unit0 c1unit0 vssa 1f
cw_c1unit1 c1unit1 vssa 1f
cw_c1unit2 c1unit2 vssa 1f
cw_trim0_n trim0_n vssa 0.5f
cw_trim1_n trim1_n vssa 0.5f
cw_trim2_n trim2_n vssa 0.5f
.ends kamfe_shaper
