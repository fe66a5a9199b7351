* bias reference current
iref_source vssa iref 10u
riref_shunt vssa iref 10meg

* references through their source impedances
vblr_source vblr_far vssa 0.15
rblr_source vblr_far vblr 10k
cblr_decouple vblr vssa 10n
vth_source vth_far vssa {threshold}
rth_source vth_far vth 10k
cth_decouple vth vssa 10p
