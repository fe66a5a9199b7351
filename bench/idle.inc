* injector level
vinj_source vinj_far vssa 0
rinj_source vinj_far vinj 1k

* sequencer outputs at rest
vstrobe strobe_far 0 0
rstrobe strobe_far strobe 50
vsettle settle_far 0 0
rsettle settle_far settle 1k

* trim code
vtrim2 trim2_far 0 {vdd*floor(code/4)}
vtrim1 trim1_far 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_far 0 {vdd*(code-2*floor(code/2))}
rtrim2 trim2_far trim2 1k
rtrim1 trim1_far trim1 1k
rtrim0 trim0_far trim0 1k
