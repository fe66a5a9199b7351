* kamfe baseline restorer
.subckt kamfe_blr shout vblr vhold settle ibias vdda vssa vddd vssd vssi

* bias diode, 1 uA
xmbias ibias ibias vssa vssi sg13_lv_nmos w=4u l=8u ng=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail reference, 400 nA
xmref reference ibias vssa vssi sg13_lv_nmos w=1.6u l=8u ng=2 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmrefd reference reference vdda vdda sg13_lv_pmos w=4u l=40u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tails, 200 nA each
* Nothing before the outputs changes with settle, so releasing it moves no gate.
xmtailup tail_up reference vdda vdda sg13_lv_pmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtaildown tail_down reference vdda vdda sg13_lv_pmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* degeneration, 0.73 MOhm
* With 2/gm of the pair it makes 1.09 MOhm: 5.7 nS after the 320-to-1 division (tau_blr of
* 470 us on 15 pF), and full steering (1.3 nA) about 0.22 V from balance.
xrdeg tail_up tail_down vssi rppd w=0.5u l=1400u b=0

* input pair, each in its own well tied to its source
* Each 1 % of ratio error between the two paths below is 1.1 mV of offset, so every ratio
* is built from identical units.
xminup branch_up shout tail_up tail_up sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmindown branch_down vblr tail_down tail_down sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* cascode bias, a replica of one branch
xmcasp cascode reference vdda vdda sg13_lv_pmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcasc cascode cascode cascode_low vssi sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcasd cascode_low cascode_low vssa vssi sg13_lv_nmos w=20u l=40u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* branch mirrors, cascoded
* sg13_lv NMOS gains about 1.5 % of current per 100 mV of drain voltage even at L = 40 um,
* so every NMOS copy sits at its diode's drain voltage through a cascode.
xmbranchupd branch_up branch_up vssa vssi sg13_lv_nmos w=20u l=40u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmbranchupo copy_up branch_up vssa vssi sg13_lv_nmos w=20u l=40u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmbranchupc divide_up cascode copy_up vssi sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbranchdownd branch_down branch_down vssa vssi sg13_lv_nmos w=20u l=40u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmbranchdowno copy_down branch_down vssa vssi sg13_lv_nmos w=20u l=40u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmbranchdownc turn_down cascode copy_down vssi sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmturnd turn_down turn_down vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmturno divide_down turn_down vdda vdda sg13_lv_pmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* up division, 20 diode units to a stack of 16: 320 to 1
xmupd divide_up divide_up vdda vdda sg13_lv_pmos w=40u l=7u ng=20 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmup1 up1 divide_up vdda vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup2 up2 divide_up up1 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup3 up3 divide_up up2 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup4 up4 divide_up up3 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup5 up5 divide_up up4 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup6 up6 divide_up up5 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup7 up7 divide_up up6 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup8 up8 divide_up up7 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup9 up9 divide_up up8 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup10 up10 divide_up up9 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup11 up11 divide_up up10 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup12 up12 divide_up up11 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup13 up13 divide_up up12 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup14 up14 divide_up up13 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup15 up15 divide_up up14 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup16 vhold divide_up up15 vdda sg13_lv_pmos w=2u l=7u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* down division, 20 diode units to a stack of 16
* The stack units are 2.5 % wider because an sg13_lv NMOS stack of 16 carries 2.5 to 3 %
* less than its unit ratio at 10 nA a unit (tt), where the PMOS stack above is within 0.5 %.
xmdownd divide_down divide_down vssa vssi sg13_lv_nmos w=20u l=20u ng=20 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmdown1 down1 divide_down vssa vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown2 down2 divide_down down1 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown3 down3 divide_down down2 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown4 down4 divide_down down3 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown5 down5 divide_down down4 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown6 down6 divide_down down5 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown7 down7 divide_down down6 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown8 down8 divide_down down7 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown9 down9 divide_down down8 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown10 down10 divide_down down9 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown11 down11 divide_down down10 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown12 down12 divide_down down11 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown13 down13 divide_down down12 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown14 down14 divide_down down13 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown15 down15 divide_down down14 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u
xmdown16 vhold divide_down down15 vssi sg13_lv_nmos w=1.025u l=20u as=0.3485p ad=0.3485p ps=2.73u pd=2.73u

* fast outputs, a fifth of each branch
* 40 nA of slew with shout at ground, 0.15 V below vblr, needs 270 nS or more, so the fast
* mode adds 64 times the normal transconductance, not 20. The copies run in both modes and
* are switched between vhold and their spill diodes, so the mode change moves no gate.
* The NMOS copy is a stack of four on the slow stack's gate, 16 columns of the diode's unit, so
* it shares the slow output's error: the diode's units sit at their own low drain voltage, out
* of saturation at fast and 70 C, against stacks whose tops sit at vhold, which puts the normal
* mode's offset at +2.8 mV at slow and -4.9 mV at fast. A plain copy of the branch held the
* fast mode within 1.3 mV of zero, so releasing settle moved the baseline by 5.3 mV at fast.
* Its fingers are 1.006 um wide to null the 1 mV left between the modes.
xmfastup fast_up divide_up vdda vdda sg13_lv_pmos w=8u l=7u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfastdown1 fast_down1 divide_down vssa vssi sg13_lv_nmos w=16.1u l=20u ng=16 as=5.474p ad=5.474p ps=32.88u pd=32.88u
xmfastdown2 fast_down2 divide_down fast_down1 vssi sg13_lv_nmos w=16.1u l=20u ng=16 as=5.474p ad=5.474p ps=32.88u pd=32.88u
xmfastdown3 fast_down3 divide_down fast_down2 vssi sg13_lv_nmos w=16.1u l=20u ng=16 as=5.474p ad=5.474p ps=32.88u pd=32.88u
xmfastdown4 fast_down divide_down fast_down3 vssi sg13_lv_nmos w=16.1u l=20u ng=16 as=5.474p ad=5.474p ps=32.88u pd=32.88u

* fast output switches
* Level shift: settle and the vddd inverter's settle_n swing full rail, so 10 mV of digital
* rail bounce leaves each switch on or off.
* Off, the two on vhold sit with their gate 0.25 V or more below both terminals. At zero
* gate-source voltage the same switch leaks 2 nA at fast, 70 C.
xmswupon vhold settle fast_up vssi sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswdownon vhold settle fast_down vssi sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswupoff spill_up settle_n fast_up vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmswdownoff spill_down settle fast_down vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* spill diodes
xmspillup spill_up spill_up vssa vssi sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmspilldown spill_down spill_down vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* settle inverter, on the digital rails
xminvn settle_n settle vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminvp settle_n settle vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold capacitor, 15.75 pF as three 5 pF plates and one of 0.75 pF
* The last 5 % keeps the time constant above 400 us with the passives at bcs and the
* transistors cold, where gm is highest and the plates smallest.
xchold1 vhold vssa cap_cmim w=57.68u l=57.68u
xchold2 vhold vssa cap_cmim w=57.68u l=57.68u
xchold3 vhold vssa cap_cmim w=57.68u l=57.68u
xchold4 vhold vssa cap_cmim w=22.36u l=22.36u

* wire loads
cw_reference reference vssa 2f
cw_tail_up tail_up vssa 2f
cw_tail_down tail_down vssa 2f
cw_branch_up branch_up vssa 2f
cw_branch_down branch_down vssa 2f
cw_cascode cascode vssa 2f
cw_cascode_low cascode_low vssa 1f
cw_copy_up copy_up vssa 1f
cw_copy_down copy_down vssa 1f
cw_turn_down turn_down vssa 2f
cw_divide_up divide_up vssa 3f
cw_divide_down divide_down vssa 3f
cw_fast_up fast_up vssa 1f
cw_fast_down fast_down vssa 1f
cw_fast_down1 fast_down1 vssa 1f
cw_fast_down2 fast_down2 vssa 1f
cw_fast_down3 fast_down3 vssa 1f
cw_spill_up spill_up vssa 1f
cw_spill_down spill_down vssa 1f
cw_settle_n settle_n vssa 1f
cw_vhold vhold vssa 5f
.ends kamfe_blr
