* kamfe shaper
.subckt kamfe_shaper pzout drive shout vhold trim2 trim1 trim0 ibias vdd vss

* The amplifier's output has its own pin, joined to shout by the channel, so that the
* stability bench can break the loop there.
xota vhold sum drive ibias vdd vss kamfe_ota

* resistors, R1 101 kOhm, R3 465 kOhm, R2 81 kOhm
* The DC gain is -R3/R1 = -4.6 about vhold. R2/R1 = 0.8 needs the smallest C1/C2 for two
* real poles, so the shape does not move with the resistor ratio to first order. The
* resistors are 9 % short of 0.5 us poles, so that the middle trim code 3 peaks at 1.0 us at
* typical with the amplifiers' delay.
xr1 pzout middle vss rppd w=0.5u l=196.5u b=0
xr3 middle shout vss rppd w=0.5u l=904.7u b=0
xr2 middle sum vss rppd w=0.5u l=157.1u b=0

* feedback capacitor C2, 1 pF nominal: fixed 0.8 pF and 57.5 fF units
* C1 and C2 are (0.8 + 0.0575 code) of nominal, on the same code as Cf2.
xc2 shout sum cap_cmim w=23.04u l=23.04u
xc2u0 shout c2unit0 cap_cmim w=6.14u l=6.14u
xc2u1a shout c2unit1 cap_cmim w=6.14u l=6.14u
xc2u1b shout c2unit1 cap_cmim w=6.14u l=6.14u
xc2u2a shout c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2b shout c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2c shout c2unit2 cap_cmim w=6.14u l=6.14u
xc2u2d shout c2unit2 cap_cmim w=6.14u l=6.14u

* C2 trim switches, on the virtual-ground side
* An open unit's plate is tied to vss, so it does not float with shout.
xms2b0 c2unit0 trim0 sum vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2b1 c2unit1 trim1 sum vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2b2 c2unit2 trim2 sum vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* shunt capacitor C1, 5.61 pF nominal: fixed 4.49 pF and 0.32 pF units
* C1 returns to vss, not to vhold: its signal current would otherwise move the 10 pF hold
* node by a third of the signal. vhold moves only over hundreds of us, where C1 is open.
xc1 middle vss cap_cmim w=54.66u l=54.66u
xc1u0 c1unit0 vss cap_cmim w=14.6u l=14.6u
xc1u1a c1unit1 vss cap_cmim w=14.6u l=14.6u
xc1u1b c1unit1 vss cap_cmim w=14.6u l=14.6u
xc1u2a c1unit2 vss cap_cmim w=14.6u l=14.6u
xc1u2b c1unit2 vss cap_cmim w=14.6u l=14.6u
xc1u2c c1unit2 vss cap_cmim w=14.6u l=14.6u
xc1u2d c1unit2 vss cap_cmim w=14.6u l=14.6u

* C1 trim switches on the middle side
* An open unit is tied to vss on both plates. With the switch to vss instead, its open plate
* followed middle below ground on large pulses.
* 4 um keeps 1.28 pF within about 3 ns
xms1b0 c1unit0 trim0 middle vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1b1 c1unit1 trim1 middle vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1b2 c1unit2 trim2 middle vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ties of open units
xmtie2b0 c2unit0 trim0_n vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie2b1 c2unit1 trim1_n vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie2b2 c2unit2 trim2_n vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie1b0 c1unit0 trim0_n vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie1b1 c1unit1 trim1_n vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtie1b2 c1unit2 trim2_n vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim inverters
xminv0n trim0_n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv0p trim0_n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv1n trim1_n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv1p trim1_n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv2n trim2_n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv2p trim2_n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cw_middle middle vss 3f
cw_sum sum vss 2f
cw_c2unit0 c2unit0 vss 1f
cw_c2unit1 c2unit1 vss 1f
cw_c2unit2 c2unit2 vss 1f
cw_c1unit0 c1unit0 vss 1f
cw_c1unit1 c1unit1 vss 1f
cw_c1unit2 c1unit2 vss 1f
cw_trim0_n trim0_n vss 0.5f
cw_trim1_n trim1_n vss 0.5f
cw_trim2_n trim2_n vss 0.5f
.ends kamfe_shaper
