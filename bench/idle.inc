* injector level
vinj_source vinj_far vssa 0
rinj_source vinj_far vinj 1k

* sequencer outputs at rest
vstrobe strobe_far 0 0
rstrobe strobe_far strobe 50
vsettle settle_far 0 pwl(0 {vdd*search} {search_settle} {vdd*search} {search_settle+10n} 0)
rsettle settle_far settle 1k

* trim code
* A search run takes its operating point at code 0 and loads its code 100 ns later, inside
* settle: with bit 1 set and bit 2 clear the operating point at slow failed every stepping
* method, and ngspice's transient fallback landed in the dead state.
vtrim2 trim2_far 0 pwl(0 {(1-search)*vdd*floor(code/4)} 100n {(1-search)*vdd*floor(code/4)}
+ 110n {vdd*floor(code/4)})
vtrim1 trim1_far 0 pwl(0 {(1-search)*vdd*(floor(code/2)-2*floor(code/4))}
+ 100n {(1-search)*vdd*(floor(code/2)-2*floor(code/4))} 110n {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0_far 0 pwl(0 {(1-search)*vdd*(code-2*floor(code/2))}
+ 100n {(1-search)*vdd*(code-2*floor(code/2))} 110n {vdd*(code-2*floor(code/2))})
rtrim2 trim2_far trim2 1k
rtrim1 trim1_far trim1 1k
rtrim0 trim0_far trim0 1k
