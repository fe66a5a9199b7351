* kamfe injector: charge per strobe and plate level
.include ../spice/kamfe_inject.spice
.param vinj_level=0.195

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

* references through their source impedances
vinj_source vinj_far 0 {vinj_level}
rinj_source vinj_far vinj 1k
cinj_decouple vinj 0 10p

* CSPA input level stand-in, with the current meter in series
vinput input_bias 0 0.2
vmeter input_bias in 0

* strobe: four 5 us pulses at a 10 us period, 5 ns edges through 50 Ohm
vstrobe strobe_far 0 pulse(0 {vdd} 5u 5n 5n 5u 10u 4)
rstrobe strobe_far strobe 50

xinj in vinj strobe vssa vddd vssd vssi kamfe_inject

* reference capacitor of the same size, stepped by the bench
xcref ref_top ref_plate cap_cmim w=8.17u l=8.17u
vref_step ref_far 0 pwl(0 {vinj_level} 5u {vinj_level} 5.01u 0)
rref_step ref_far ref_plate 50
vref_bias ref_bias 0 0.2
vref_meter ref_bias ref_top 0

.options method=gear reltol=1e-4
.tran 2n 42u

.meas tran qref integ i(vref_meter) from=4.9u to=7u
.meas tran q1 integ i(vmeter) from=4.9u to=7u
.meas tran q2 integ i(vmeter) from=14.9u to=17u
.meas tran q3 integ i(vmeter) from=24.9u to=27u
.meas tran q4 integ i(vmeter) from=34.9u to=37u
.meas tran plate1 find v(xinj.plate) at=4.95u
.meas tran plate2 find v(xinj.plate) at=14.95u
.meas tran plate3 find v(xinj.plate) at=24.95u
.meas tran plate4 find v(xinj.plate) at=34.95u

.meas tran charge_fc param='qref*1e15'
.meas tran error1 param='abs(q1/qref-1)*100'
.meas tran error2 param='abs(q2/qref-1)*100'
.meas tran error3 param='abs(q3/qref-1)*100'
.meas tran error4 param='abs(q4/qref-1)*100'
.meas tran charge_error_pct param='max(max(error1,error2),max(error3,error4))'
.meas tran plate_error_pct param='max(max(abs(plate1/vinj_level-1),abs(plate2/vinj_level-1)),max(abs(plate3/vinj_level-1),abs(plate4/vinj_level-1)))*100'
.end
