* bias reference current
iref_source vdd iref 10u
riref_shunt vdd iref 10meg

* references through their source impedances
vblr_source vblr_far 0 0.15
rblr_source vblr_far vblr 10k
cblr_decouple vblr 0 10n
vth_source vth_far 0 {threshold}
rth_source vth_far vth 10k
cth_decouple vth 0 10p
