* kamfe charge-sensitive preamplifier with matched MOSFET feedback
.subckt kamfe_core in gate servo out vg2 settle ibias vdda vssa vddd vssd vssi

* bias input, 10 uA
* 4/4 um units of 1.25 uA
xmbias ibias ibias vssa vssi sg13_lv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpfeed bias_p ibias vssa vssi sg13_lv_nmos w=4u l=4u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpdiode bias_p bias_p vdda vdda sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* source gate filter, 4 MOhm on 20 pF
* The sources copy their diode 25 times, and with it the noise of every mirror back to the
* bench reference. A 2 kHz corner keeps that noise, and the resistor's own, far below the
* shaper's band.
* Four units of 5 pF, because the kit allows at most 5625 um2 of MIM in one device (MIM.g).
* MIM, because 20 pF of PMOS gate leaks 9.1 nA at fast and would lift bias_quiet by 31 mV.
xrquiet bias_p bias_quiet vssi rppd w=0.5u l=7692u b=0
xcquiet1 bias_quiet vdda cap_cmim w=57.735u l=57.735u
xcquiet2 bias_quiet vdda cap_cmim w=57.735u l=57.735u
xcquiet3 bias_quiet vdda cap_cmim w=57.735u l=57.735u
xcquiet4 bias_quiet vdda cap_cmim w=57.735u l=57.735u

* cascode biases
* long diodes at 1.25 uA leave 0.15 to 0.3 V across the current sources below the cascodes
xmncfeed cascode_n_raw bias_p vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmncdiode cascode_n_raw cascode_n_raw vssa vssi sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gate filter, 1 MOhm on 6 pF
* Noise on the input cascode's gate reaches the input device's drain, so it is filtered too.
* A PMOS gate 0.46 to 0.51 V above its well on vssa is in depletion, at 3.3 fF/um2.
* It gives 5.89 to 6.11 pF over the corners, against 5.50 pF for the MIM at wcs.
* It leaks 305 pA at fast, which moves cascode_n by 0.3 mV.
* Fingers of 10 by 10 um, because the kit's model is valid only up to 10 um of width and length.
xrcascode cascode_n_raw cascode_n vssi rppd w=0.5u l=1923u b=0
xccascode vssa cascode_n vssa vssa sg13_lv_pmos w=180u l=10u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmpcdiode cascode_p cascode_p vdda vdda sg13_lv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpcfeed cascode_p ibias vssa vssi sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input device, 140 uA
* 28 fingers of 5 um at 5 uA each, in weak inversion
* The cascode lifts the fold node's resistance, which the input device alone held to 15 kOhm.
* The gate has its own pin, joined to in by the channel, so that the stability bench can
* break the CSPA loop there. The servo's output pin is the same for its loop.
xm1 drain gate vssi vssi sg13_lv_nmos w=140u l=1u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u
xm1cascode fold cascode_n drain vssi sg13_lv_nmos w=140u l=0.5u ng=28 as=28.1p ad=26.6p ps=161.2u pd=150.6u

* folded cascode, 5 uA output branch
* 25 source units give 145 uA, because the feed runs 15 % above its diode at 0.67 V of drain
xmsource fold bias_quiet vdda vdda sg13_lv_pmos w=8u l=2u m=25 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpcascode high cascode_p fold vdda sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmncascode high cascode_n sink vssi sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsink sink ibias vssa vssi sg13_lv_nmos w=4u l=4u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dominant pole, 5 pF
xccomp high vssa cap_cmim w=57.7u l=57.7u

* level shift to out, 10 uA
* out has to sit at the input level, so the high node drives it through a follower
xmfollow vdda high out vssi sg13_lv_nmos w=24u l=0.5u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmfsink out ibias vssa vssi sg13_lv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* feedback
* 18.26 um square gives 0.5 pF at 1.5 fF/um2
* Mf has 120 um2 of gate for about 0.4 mV of threshold mismatch between units.
xcf in out cap_cmim w=18.26u l=18.26u
xmf out vgf in vssi sg13_lv_nmos w=2u l=60u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pole-zero pair, N = 4 units of Cf and Mf
xcpz1 out vg2 cap_cmim w=18.26u l=18.26u
xcpz2 out vg2 cap_cmim w=18.26u l=18.26u
xcpz3 out vg2 cap_cmim w=18.26u l=18.26u
xcpz4 out vg2 cap_cmim w=18.26u l=18.26u
xmpz1 vg2 vgf out vssi sg13_lv_nmos w=2u l=60u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpz2 vg2 vgf out vssi sg13_lv_nmos w=2u l=60u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpz3 vg2 vgf out vssi sg13_lv_nmos w=2u l=60u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpz4 vg2 vgf out vssi sg13_lv_nmos w=2u l=60u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input level replica
* One input finger with its cascode, fed by 1/28 of the source and of the output branch,
* so that it runs at the input device's density whatever the mirror errors.
xmrsource replica_fold bias_quiet vdda vdda sg13_lv_pmos w=7.14u l=2u as=2.43p ad=2.43p ps=14.96u pd=14.96u
xmrinput replica_drain replica vssi vssi sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmrincascode replica_fold cascode_n replica_drain vssi sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmrcascode replica cascode_p replica_fold vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrsink replica ibias vssa vssi sg13_lv_nmos w=0.57u l=4u as=0.19p ad=0.19p ps=1.82u pd=1.82u
xcreplica replica vssa cap_cmim w=25.8u l=25.8u

* nanoampere references
* Divided by ten twice with parallel units, then into 18 units of about 1 nA. The PMOS
* units are the precise ones, because in weak inversion an NMOS gains about 20 % of
* current from 0.2 to 0.9 V of drain.
xmmfeed micro_p ibias vssa vssi sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmmdiode micro_p micro_p vdda vdda sg13_lv_pmos w=2u l=4u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnfeed nano_n micro_p vdda vdda sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndiode nano_n nano_n vssa vssi sg13_lv_nmos w=1u l=40u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpfeedn nano_p nano_n vssa vssi sg13_lv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdioden nano_p nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=18 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VGF replica, f0 of two nano_p units
* A unit like Mf carries f0 with its source on the replica level. The follower keeps VGF
* stiff, because a kick on VGF moves Mf and Mpz together and the shaper sees N times it.
xmf0 f0_drain nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfreplica f0_drain vgf replica vssi sg13_lv_nmos w=2u l=60u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvgf vdda f0_drain vgf vssi sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvgfsink vgf nano_n vssa vssi sg13_lv_nmos w=1u l=40u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcf0 f0_drain vssa cap_cmim w=8.2u l=8.2u

* constant of the pole-zero pair
* each Mpz unit draws about f0 out of vg2 at rest, so N copies of the f0 source return it
xmf0pz1 vg2 nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmf0pz2 vg2 nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmf0pz3 vg2 nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmf0pz4 vg2 nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* leakage servo: integrator
* out against the replica level with a quarter unit of tail, about 4 nS
xmitail servo_tail nano_p vdda vdda sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmiout servo_mirror out servo_tail vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmiref servo_hold replica servo_tail vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmidiode servo_mirror servo_mirror vssa vssi sg13_lv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmimirror servo_hold servo_mirror vssa vssi sg13_lv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integrator capacitor, 5 pF
* A fifth of it goes to vdda, so that the supply ramp lifts the hold node to within about
* 40 mV of its balance. The fast mode slews the rest at about 0.3 V/ms; with an eighth, 10 pF
* and 5 nA drawn at slow it was still slewing when reset was released.
xchold servo_hold vssa cap_cmim w=51.6u l=51.6u
xcholdup servo_hold vdda cap_cmim w=25.8u l=25.8u

* fast mode
* A second integrator input of four copies of the first, switched on while settle is high.
* Raising the first one's tail instead would shift its offset when settle falls, and the
* slow mode would take a millisecond to recover it.
* The switches are of minimum size, because a gate at the supply leaks about 40 pA/um2
* into the channel, and 10 um2 would pass as much as the integrator's own current.
* The tail switch is a PMOS on the inverted settle: an NMOS there had only 0.4 V of
* gate drive at slow, and the starved fast mode left the input 47 mV short at release.
* Two tail units finish the slew within the reset time at slow.
* Level shift: the switches' gates swing the full vddd rail from settle and its inverter.
xmftail fast_source nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfswitch fast_source settle_n fast_tail vdda sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsettlen settle_n settle vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsettlep settle_n settle vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfout fast_mirror out fast_tail vdda sg13_lv_pmos w=1u l=10u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfref servo_hold replica fast_tail vdda sg13_lv_pmos w=1u l=10u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfdiode fast_mirror fast_mirror vssa vssi sg13_lv_nmos w=0.5u l=80u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfmirror fast_sink fast_mirror vssa vssi sg13_lv_nmos w=0.5u l=80u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfdisconnect servo_hold settle fast_sink vssi sg13_lv_nmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Lift the open switch's far side to vdda, because an NMOS at zero gate-source voltage
* would leak 25 pA into the hold node and shift the slow mode's balance by 7 mV.
xmfkeep fast_sink settle vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference of the output pair
* About 0.15 V, so that the hold node stays 0.09 V or more above ground for 10 nA of
* sinking. It must not move with settle, or the output would jump when settle falls.
xmsrfeed steer_ref nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrdiode steer_ref steer_ref vssa vssi sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* leakage servo: class-AB output
* The pair splits 24 units, and each side gives up 11 units before its diode, so the
* output devices idle near one unit and carry up to 13 units one way or the other.
xmsteer steer_tail nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsteerhold steer_sink servo_hold steer_tail vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsteerref steer_source steer_ref steer_tail vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkfeed steer_offset nano_p vdda vdda sg13_lv_pmos w=1u l=10u m=11 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkdiode steer_offset steer_offset vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmksink steer_sink steer_offset vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmksource steer_source steer_offset vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdsink steer_sink steer_sink vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdsource steer_source steer_source vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmturn source_gate steer_source vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdturn source_gate source_gate vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink cascode bias
* The sinks into in and vg2 see 0.3 V and 0.45 V. Cascodes put both drains at the same
* level, so the copies match on the sinking side too.
xmsbfeed sink_bias micro_p vdda vdda sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsbdiode sink_bias sink_bias vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* servo current into in
xmlsource servo source_gate vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsink sink_in steer_sink vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsinkc servo sink_bias sink_in vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* N copies into vg2
xmlsource1 vg2 source_gate vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsource2 vg2 source_gate vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsource3 vg2 source_gate vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsource4 vg2 source_gate vdda vdda sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsink1 sink_vg2 steer_sink vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsink2 sink_vg2 steer_sink vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsink3 sink_vg2 steer_sink vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsink4 sink_vg2 steer_sink vssa vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsinkc1 vg2 sink_bias sink_vg2 vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsinkc2 vg2 sink_bias sink_vg2 vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsinkc3 vg2 sink_bias sink_vg2 vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsinkc4 vg2 sink_bias sink_vg2 vssi sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kamfe_core
