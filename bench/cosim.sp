* kamfe sequencer in d_cosim: strobes into the injector, discriminator hits counted
.include ../spice/kamfe_inject.spice
.include ../spice/kamfe_disc.spice
.param vinj_level=0.195 threshold=0.215

vsupply vdd 0 {vdd}
vground vss 0 0

* tester clock, reset and start
vclock clock_far 0 pulse(0 {vdd} 50n 5n 5n 45n 100n)
rclock clock_far clock 50
vreset reset_far 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rreset reset_far reset 50
vstart start_far 0 pwl(0 0 10u 0 10.005u {vdd})
rstart start_far start 50

* trim code 4 into the sequencer
vtrim2 trim2_far 0 {vdd}
vtrim1 trim1_far 0 0
vtrim0 trim0_far 0 0
rtrim2 trim2_far trim2 1k
rtrim1 trim1_far trim1 1k
rtrim0 trim0_far trim0 1k

* inputs to the sequencer
* One threshold, because a band between in_low and in_high gives an unknown on each
* edge, and the clock and the hit flop count 0 to x to 1 as two rising edges.
ainputs [clock reset start hit trim2 trim1 trim0] [clock_d reset_d start_d hit_d trim2_d trim1_d trim0_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencer: count 4, period 100, width 50, window 1 to 95 cycles
asequencer [clock_d reset_d start_d hit_d trim2_d trim1_d trim0_d]
+ [strobe_d settle_d trim2_d trim1_d trim0_d hits7_d hits6_d hits5_d hits4_d hits3_d hits2_d hits1_d hits0_d done_d]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/ivlng.so"
+ sim_args=["$ROOT/build/cosim/kamfe_sequencer_cosim.vvp"]
+ lib_args=["libvvp" "$ROOT/build/cosim/ivlng.vpi"]

* outputs of the sequencer
aoutputs [strobe_d settle_d hits7_d hits6_d hits5_d hits4_d hits3_d hits2_d hits1_d hits0_d done_d]
+ [strobe_near settle hits7 hits6 hits5 hits4 hits3 hits2 hits1 hits0 sequence_done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rstrobe strobe_near strobe 50

* injector on a held CSPA input
vinput in 0 0.2
vinj_source vinj_far 0 {vinj_level}
rinj_source vinj_far vinj 1k
cinj_decouple vinj 0 10p
xinj in vinj strobe vdd vss kamfe_inject

* discriminator
ibias_source vdd ibias 5u
rbias_shunt vdd ibias 10meg
vth_source vth_far 0 {threshold}
rth_source vth_far vth 10k
cth_decouple vth 0 10p
xdisc shout vth hit ibias vdd vss kamfe_disc
chit hit 0 20f

* shaper output stand-in through 1 kOhm
* CR-(RC)^2 pulses with 1 us peaking start at each strobe's rising edge (30.16 us and every
* 10 us after), with the opposite pulse 5 us later: 97 mV (19.5 fC) on strobes 1, 2 and 4,
* 32 mV (6.5 fC) on strobe 3. A 97 mV pulse at 20 us lands before the first strobe and must
* not count, so 3 hits are expected. Retime the table if the sequencer's delays change.
vshaper shaper_far 0 pwl(
+ 0.000u 150.000m 19.000u 150.000m 19.050u 150.000m 19.100u 150.000m 19.150u 150.000m 19.200u 150.000m
+ 19.250u 150.000m 19.300u 150.000m 19.350u 150.000m 19.400u 150.000m 19.450u 150.000m 19.500u 150.000m
+ 19.550u 150.000m 19.600u 150.000m 19.650u 150.000m 19.700u 150.000m 19.750u 150.000m 19.800u 150.000m
+ 19.850u 150.000m 19.900u 150.000m 19.950u 150.000m 20.000u 150.000m 20.050u 151.621m 20.100u 155.868m
+ 20.150u 161.947m 20.200u 169.218m 20.250u 177.170m 20.300u 185.402m 20.350u 193.600m 20.400u 201.528m
+ 20.450u 209.009m 20.500u 215.918m 20.550u 222.171m 20.600u 227.716m 20.650u 232.529m 20.700u 236.605m
+ 20.750u 239.958m 20.800u 242.612m 20.850u 244.601m 20.900u 245.966m 20.950u 246.749m 21.000u 247.000m
+ 21.050u 246.766m 21.100u 246.094m 21.150u 245.034m 21.200u 243.630m 21.250u 241.927m 21.300u 239.967m
+ 21.350u 237.788m 21.400u 235.426m 21.450u 232.917m 21.500u 230.290m 21.550u 227.573m 21.600u 224.793m
+ 21.650u 221.971m 21.700u 219.129m 21.750u 216.284m 21.800u 213.452m 21.850u 210.648m 21.900u 207.883m
+ 21.950u 205.167m 22.000u 202.510m 22.050u 199.918m 22.100u 197.398m 22.150u 194.954m 22.200u 192.590m
+ 22.250u 190.309m 22.300u 188.112m 22.350u 186.001m 22.400u 183.976m 22.450u 182.037m 22.500u 180.183m
+ 22.550u 178.414m 22.600u 176.729m 22.650u 175.124m 22.700u 173.599m 22.750u 172.152m 22.800u 170.779m
+ 22.850u 169.479m 22.900u 168.249m 22.950u 167.087m 23.000u 165.990m 23.050u 164.954m 23.100u 163.978m
+ 23.150u 163.060m 23.200u 162.195m 23.250u 161.382m 23.300u 160.618m 23.350u 159.901m 23.400u 159.228m
+ 23.450u 158.597m 23.500u 158.006m 23.550u 157.453m 23.600u 156.935m 23.650u 156.451m 23.700u 155.998m
+ 23.750u 155.575m 23.800u 155.180m 23.850u 154.811m 23.900u 154.467m 23.950u 154.146m 24.000u 153.847m
+ 24.050u 153.568m 24.100u 153.309m 24.150u 153.068m 24.200u 152.843m 24.250u 152.634m 24.300u 152.440m
+ 24.350u 152.259m 24.400u 152.092m 24.450u 151.936m 24.500u 151.791m 24.550u 151.657m 24.600u 151.532m
+ 24.650u 151.417m 24.700u 151.310m 24.750u 151.210m 24.800u 151.118m 24.850u 151.033m 24.900u 150.954m
+ 24.950u 150.881m 25.000u 150.813m 25.050u 150.751m 25.100u 150.693m 25.150u 150.639m 25.200u 150.590m
+ 25.250u 150.544m 25.300u 150.502m 25.350u 150.463m 25.400u 150.426m 25.450u 150.393m 25.500u 150.362m
+ 25.550u 150.334m 25.600u 150.307m 25.650u 150.283m 25.700u 150.261m 25.750u 150.240m 25.800u 150.221m
+ 25.850u 150.203m 25.900u 150.187m 25.950u 150.172m 26.000u 150.159m 26.050u 150.146m 26.100u 150.134m
+ 26.150u 150.123m 26.200u 150.113m 26.250u 150.104m 26.300u 150.096m 26.350u 150.088m 26.400u 150.081m
+ 26.450u 150.074m 26.500u 150.068m 26.550u 150.063m 26.600u 150.058m 26.650u 150.053m 26.700u 150.049m
+ 26.750u 150.045m 26.800u 150.041m 26.850u 150.038m 26.900u 150.035m 26.950u 150.032m 27.000u 150.029m
+ 27.050u 150.027m 27.100u 150.025m 27.150u 150.023m 27.200u 150.021m 27.250u 150.019m 27.300u 150.017m
+ 27.350u 150.016m 27.400u 150.015m 27.450u 150.013m 27.500u 150.012m 27.550u 150.011m 27.600u 150.010m
+ 27.650u 150.010m 27.700u 150.009m 27.750u 150.008m 27.800u 150.007m 27.850u 150.007m 27.900u 150.006m
+ 27.950u 150.006m 28.000u 150.005m 28.050u 150.005m 28.100u 150.004m 28.150u 150.004m 28.200u 150.004m
+ 28.250u 150.003m 28.300u 150.003m 28.350u 150.003m 28.400u 150.003m 28.450u 150.002m 28.500u 150.002m
+ 28.550u 150.002m 28.600u 150.002m 28.650u 150.002m 28.700u 150.002m 28.750u 150.001m 28.800u 150.001m
+ 28.850u 150.001m 28.900u 150.001m 28.950u 150.001m 29.000u 150.001m 29.050u 150.001m 29.100u 150.001m
+ 29.150u 150.001m 29.200u 150.001m 29.250u 150.001m 29.300u 150.001m 29.350u 150.000m 29.400u 150.000m
+ 29.450u 150.000m 29.500u 150.000m 29.550u 150.000m 29.600u 150.000m 29.650u 150.000m 29.700u 150.000m
+ 29.750u 150.000m 29.800u 150.000m 29.850u 150.000m 29.900u 150.000m 29.950u 150.000m 30.000u 150.000m
+ 30.050u 150.000m 30.100u 150.000m 30.150u 150.000m 30.200u 151.059m 30.250u 154.849m 30.300u 160.617m
+ 30.350u 167.694m 30.400u 175.546m 30.450u 183.749m 30.500u 191.976m 30.550u 199.974m 30.600u 207.556m
+ 30.650u 214.587m 30.700u 220.976m 30.750u 226.665m 30.800u 231.625m 30.850u 235.848m 30.900u 239.345m
+ 30.950u 242.136m 31.000u 244.255m 31.050u 245.741m 31.100u 246.637m 31.150u 246.990m 31.200u 246.849m
+ 31.250u 246.261m 31.300u 245.275m 31.350u 243.936m 31.400u 242.290m 31.450u 240.378m 31.500u 238.239m
+ 31.550u 235.912m 31.600u 233.429m 31.650u 230.823m 31.700u 228.122m 31.750u 225.353m 31.800u 222.537m
+ 31.850u 219.698m 31.900u 216.852m 31.950u 214.017m 32.000u 211.206m 32.050u 208.432m 32.100u 205.706m
+ 32.150u 203.036m 32.200u 200.431m 32.250u 197.896m 32.300u 195.437m 32.350u 193.057m 32.400u 190.758m
+ 32.450u 188.545m 32.500u 186.416m 32.550u 184.374m 32.600u 182.418m 32.650u 180.547m 32.700u 178.762m
+ 32.750u 177.059m 32.800u 175.439m 32.850u 173.898m 32.900u 172.435m 32.950u 171.048m 33.000u 169.734m
+ 33.050u 168.490m 33.100u 167.314m 33.150u 166.204m 33.200u 165.156m 33.250u 164.169m 33.300u 163.239m
+ 33.350u 162.364m 33.400u 161.540m 33.450u 160.767m 33.500u 160.041m 33.550u 159.359m 33.600u 158.720m
+ 33.650u 158.121m 33.700u 157.561m 33.750u 157.036m 33.800u 156.545m 33.850u 156.086m 33.900u 155.657m
+ 33.950u 155.256m 34.000u 154.882m 34.050u 154.534m 34.100u 154.208m 34.150u 153.905m 34.200u 153.623m
+ 34.250u 153.360m 34.300u 153.115m 34.350u 152.887m 34.400u 152.675m 34.450u 152.478m 34.500u 152.294m
+ 34.550u 152.124m 34.600u 151.966m 34.650u 151.819m 34.700u 151.683m 34.750u 151.557m 34.800u 151.439m
+ 34.850u 151.331m 34.900u 151.230m 34.950u 151.136m 35.000u 151.050m 35.050u 150.970m 35.100u 150.895m
+ 35.150u 150.827m 35.200u 149.704m 35.250u 145.855m 35.300u 140.032m 35.350u 132.905m 35.400u 125.007m
+ 35.450u 116.760m 35.500u 108.494m 35.550u 100.460m 35.600u 92.844m 35.650u 85.781m 35.700u 79.363m
+ 35.750u 73.647m 35.800u 68.663m 35.850u 64.417m 35.900u 60.899m 35.950u 58.089m 36.000u 55.952m
+ 36.050u 54.450m 36.100u 53.538m 36.150u 53.171m 36.200u 53.299m 36.250u 53.875m 36.300u 54.850m
+ 36.350u 56.179m 36.400u 57.816m 36.450u 59.720m 36.500u 61.851m 36.550u 64.171m 36.600u 66.647m
+ 36.650u 69.246m 36.700u 71.942m 36.750u 74.706m 36.800u 77.516m 36.850u 80.352m 36.900u 83.194m
+ 36.950u 86.025m 37.000u 88.833m 37.050u 91.603m 37.100u 94.326m 37.150u 96.993m 37.200u 99.596m
+ 37.250u 102.129m 37.300u 104.586m 37.350u 106.965m 37.400u 109.261m 37.450u 111.473m 37.500u 113.600m
+ 37.550u 115.641m 37.600u 117.596m 37.650u 119.465m 37.700u 121.250m 37.750u 122.951m 37.800u 124.571m
+ 37.850u 126.111m 37.900u 127.573m 37.950u 128.960m 38.000u 130.273m 38.050u 131.516m 38.100u 132.691m
+ 38.150u 133.801m 38.200u 134.848m 38.250u 135.835m 38.300u 136.765m 38.350u 137.640m 38.400u 138.463m
+ 38.450u 139.236m 38.500u 139.962m 38.550u 140.643m 38.600u 141.282m 38.650u 141.881m 38.700u 142.441m
+ 38.750u 142.966m 38.800u 143.457m 38.850u 143.916m 38.900u 144.344m 38.950u 144.745m 39.000u 145.119m
+ 39.050u 145.467m 39.100u 145.793m 39.150u 146.096m 39.200u 146.378m 39.250u 146.641m 39.300u 146.886m
+ 39.350u 147.114m 39.400u 147.326m 39.450u 147.523m 39.500u 147.706m 39.550u 147.876m 39.600u 148.034m
+ 39.650u 148.181m 39.700u 148.317m 39.750u 148.444m 39.800u 148.561m 39.850u 148.670m 39.900u 148.771m
+ 39.950u 148.864m 40.000u 148.950m 40.050u 149.031m 40.100u 149.105m 40.150u 149.174m 40.200u 150.296m
+ 40.250u 154.145m 40.300u 159.968m 40.350u 167.095m 40.400u 174.993m 40.450u 183.240m 40.500u 191.506m
+ 40.550u 199.540m 40.600u 207.156m 40.650u 214.219m 40.700u 220.637m 40.750u 226.353m 40.800u 231.337m
+ 40.850u 235.583m 40.900u 239.101m 40.950u 241.911m 41.000u 244.048m 41.050u 245.550m 41.100u 246.462m
+ 41.150u 246.829m 41.200u 246.701m 41.250u 246.125m 41.300u 245.150m 41.350u 243.821m 41.400u 242.184m
+ 41.450u 240.280m 41.500u 238.149m 41.550u 235.829m 41.600u 233.353m 41.650u 230.754m 41.700u 228.058m
+ 41.750u 225.294m 41.800u 222.484m 41.850u 219.648m 41.900u 216.806m 41.950u 213.975m 42.000u 211.167m
+ 42.050u 208.397m 42.100u 205.674m 42.150u 203.007m 42.200u 200.404m 42.250u 197.871m 42.300u 195.414m
+ 42.350u 193.035m 42.400u 190.739m 42.450u 188.527m 42.500u 186.400m 42.550u 184.359m 42.600u 182.404m
+ 42.650u 180.535m 42.700u 178.750m 42.750u 177.049m 42.800u 175.429m 42.850u 173.889m 42.900u 172.427m
+ 42.950u 171.040m 43.000u 169.727m 43.050u 168.484m 43.100u 167.309m 43.150u 166.199m 43.200u 165.152m
+ 43.250u 164.165m 43.300u 163.235m 43.350u 162.360m 43.400u 161.537m 43.450u 160.764m 43.500u 160.038m
+ 43.550u 159.357m 43.600u 158.718m 43.650u 158.119m 43.700u 157.559m 43.750u 157.034m 43.800u 156.543m
+ 43.850u 156.084m 43.900u 155.656m 43.950u 155.255m 44.000u 154.881m 44.050u 154.533m 44.100u 154.207m
+ 44.150u 153.904m 44.200u 153.622m 44.250u 153.359m 44.300u 153.114m 44.350u 152.886m 44.400u 152.674m
+ 44.450u 152.477m 44.500u 152.294m 44.550u 152.124m 44.600u 151.966m 44.650u 151.819m 44.700u 151.683m
+ 44.750u 151.556m 44.800u 151.439m 44.850u 151.330m 44.900u 151.229m 44.950u 151.136m 45.000u 151.050m
+ 45.050u 150.969m 45.100u 150.895m 45.150u 150.826m 45.200u 149.704m 45.250u 145.855m 45.300u 140.032m
+ 45.350u 132.905m 45.400u 125.007m 45.450u 116.760m 45.500u 108.494m 45.550u 100.460m 45.600u 92.844m
+ 45.650u 85.781m 45.700u 79.363m 45.750u 73.647m 45.800u 68.663m 45.850u 64.417m 45.900u 60.899m
+ 45.950u 58.089m 46.000u 55.952m 46.050u 54.450m 46.100u 53.538m 46.150u 53.171m 46.200u 53.299m
+ 46.250u 53.875m 46.300u 54.850m 46.350u 56.179m 46.400u 57.816m 46.450u 59.720m 46.500u 61.851m
+ 46.550u 64.171m 46.600u 66.647m 46.650u 69.246m 46.700u 71.942m 46.750u 74.706m 46.800u 77.516m
+ 46.850u 80.352m 46.900u 83.194m 46.950u 86.025m 47.000u 88.833m 47.050u 91.603m 47.100u 94.326m
+ 47.150u 96.993m 47.200u 99.596m 47.250u 102.129m 47.300u 104.586m 47.350u 106.965m 47.400u 109.261m
+ 47.450u 111.473m 47.500u 113.600m 47.550u 115.641m 47.600u 117.596m 47.650u 119.465m 47.700u 121.250m
+ 47.750u 122.951m 47.800u 124.571m 47.850u 126.111m 47.900u 127.573m 47.950u 128.960m 48.000u 130.273m
+ 48.050u 131.516m 48.100u 132.691m 48.150u 133.801m 48.200u 134.848m 48.250u 135.835m 48.300u 136.765m
+ 48.350u 137.640m 48.400u 138.463m 48.450u 139.236m 48.500u 139.962m 48.550u 140.643m 48.600u 141.282m
+ 48.650u 141.881m 48.700u 142.441m 48.750u 142.966m 48.800u 143.457m 48.850u 143.916m 48.900u 144.344m
+ 48.950u 144.745m 49.000u 145.119m 49.050u 145.467m 49.100u 145.793m 49.150u 146.096m 49.200u 146.378m
+ 49.250u 146.641m 49.300u 146.886m 49.350u 147.114m 49.400u 147.326m 49.450u 147.523m 49.500u 147.706m
+ 49.550u 147.876m 49.600u 148.034m 49.650u 148.181m 49.700u 148.317m 49.750u 148.444m 49.800u 148.561m
+ 49.850u 148.670m 49.900u 148.771m 49.950u 148.864m 50.000u 148.950m 50.050u 149.031m 50.100u 149.105m
+ 50.150u 149.174m 50.200u 149.586m 50.250u 150.896m 50.300u 152.853m 50.350u 155.238m 50.400u 157.875m
+ 50.450u 160.624m 50.500u 163.378m 50.550u 166.053m 50.600u 168.588m 50.650u 170.939m 50.700u 173.076m
+ 50.750u 174.979m 50.800u 176.640m 50.850u 178.056m 50.900u 179.230m 50.950u 180.171m 51.000u 180.888m
+ 51.050u 181.394m 51.100u 181.705m 51.150u 181.836m 51.200u 181.802m 51.250u 181.620m 51.300u 181.305m
+ 51.350u 180.874m 51.400u 180.340m 51.450u 179.718m 51.500u 179.020m 51.550u 178.260m 51.600u 177.447m
+ 51.650u 176.594m 51.700u 175.708m 51.750u 174.800m 51.800u 173.876m 51.850u 172.943m 51.900u 172.009m
+ 51.950u 171.077m 52.000u 170.153m 52.050u 169.241m 52.100u 168.345m 52.150u 167.467m 52.200u 166.610m
+ 52.250u 165.776m 52.300u 164.967m 52.350u 164.183m 52.400u 163.427m 52.450u 162.698m 52.500u 161.997m
+ 52.550u 161.325m 52.600u 160.681m 52.650u 160.065m 52.700u 159.477m 52.750u 158.916m 52.800u 158.382m
+ 52.850u 157.875m 52.900u 157.393m 52.950u 156.936m 53.000u 156.503m 53.050u 156.094m 53.100u 155.706m
+ 53.150u 155.340m 53.200u 154.995m 53.250u 154.670m 53.300u 154.363m 53.350u 154.075m 53.400u 153.804m
+ 53.450u 153.549m 53.500u 153.310m 53.550u 153.085m 53.600u 152.874m 53.650u 152.677m 53.700u 152.492m
+ 53.750u 152.319m 53.800u 152.157m 53.850u 152.006m 53.900u 151.865m 53.950u 151.733m 54.000u 151.610m
+ 54.050u 151.495m 54.100u 151.387m 54.150u 151.287m 54.200u 151.194m 54.250u 151.108m 54.300u 151.027m
+ 54.350u 150.952m 54.400u 150.882m 54.450u 150.817m 54.500u 150.756m 54.550u 150.700m 54.600u 150.648m
+ 54.650u 150.600m 54.700u 150.555m 54.750u 150.513m 54.800u 150.475m 54.850u 150.439m 54.900u 150.405m
+ 54.950u 150.375m 55.000u 150.346m 55.050u 150.320m 55.100u 150.295m 55.150u 150.273m 55.200u 149.902m
+ 55.250u 148.632m 55.300u 146.712m 55.350u 144.360m 55.400u 141.755m 55.450u 139.034m 55.500u 136.307m
+ 55.550u 133.657m 55.600u 131.144m 55.650u 128.814m 55.700u 126.697m 55.750u 124.811m 55.800u 123.167m
+ 55.850u 121.766m 55.900u 120.606m 55.950u 119.679m 56.000u 118.974m 56.050u 118.478m 56.100u 118.178m
+ 56.150u 118.056m 56.200u 118.099m 56.250u 118.289m 56.300u 118.610m 56.350u 119.049m 56.400u 119.589m
+ 56.450u 120.217m 56.500u 120.920m 56.550u 121.685m 56.600u 122.502m 56.650u 123.360m 56.700u 124.249m
+ 56.750u 125.161m 56.800u 126.088m 56.850u 127.023m 56.900u 127.961m 56.950u 128.895m 57.000u 129.821m
+ 57.050u 130.735m 57.100u 131.633m 57.150u 132.513m 57.200u 133.372m 57.250u 134.207m 57.300u 135.018m
+ 57.350u 135.803m 57.400u 136.560m 57.450u 137.290m 57.500u 137.992m 57.550u 138.665m 57.600u 139.310m
+ 57.650u 139.927m 57.700u 140.515m 57.750u 141.077m 57.800u 141.611m 57.850u 142.119m 57.900u 142.601m
+ 57.950u 143.059m 58.000u 143.492m 58.050u 143.902m 58.100u 144.290m 58.150u 144.656m 58.200u 145.002m
+ 58.250u 145.327m 58.300u 145.634m 58.350u 145.923m 58.400u 146.194m 58.450u 146.449m 58.500u 146.689m
+ 58.550u 146.913m 58.600u 147.124m 58.650u 147.321m 58.700u 147.506m 58.750u 147.680m 58.800u 147.841m
+ 58.850u 147.993m 58.900u 148.134m 58.950u 148.266m 59.000u 148.390m 59.050u 148.505m 59.100u 148.612m
+ 59.150u 148.712m 59.200u 148.805m 59.250u 148.892m 59.300u 148.973m 59.350u 149.048m 59.400u 149.118m
+ 59.450u 149.183m 59.500u 149.243m 59.550u 149.299m 59.600u 149.352m 59.650u 149.400m 59.700u 149.445m
+ 59.750u 149.487m 59.800u 149.525m 59.850u 149.561m 59.900u 149.594m 59.950u 149.625m 60.000u 149.654m
+ 60.050u 149.680m 60.100u 149.705m 60.150u 149.727m 60.200u 150.807m 60.250u 154.617m 60.300u 160.403m
+ 60.350u 167.497m 60.400u 175.364m 60.450u 183.581m 60.500u 191.821m 60.550u 199.831m 60.600u 207.424m
+ 60.650u 214.465m 60.700u 220.864m 60.750u 226.562m 60.800u 231.530m 60.850u 235.761m 60.900u 239.264m
+ 60.950u 242.062m 61.000u 244.187m 61.050u 245.678m 61.100u 246.579m 61.150u 246.937m 61.200u 246.800m
+ 61.250u 246.216m 61.300u 245.234m 61.350u 243.898m 61.400u 242.255m 61.450u 240.345m 61.500u 238.210m
+ 61.550u 235.884m 61.600u 233.404m 61.650u 230.800m 61.700u 228.101m 61.750u 225.333m 61.800u 222.520m
+ 61.850u 219.681m 61.900u 216.837m 61.950u 214.003m 62.000u 211.193m 62.050u 208.420m 62.100u 205.695m
+ 62.150u 203.027m 62.200u 200.422m 62.250u 197.888m 62.300u 195.429m 62.350u 193.050m 62.400u 190.752m
+ 62.450u 188.539m 62.500u 186.411m 62.550u 184.369m 62.600u 182.413m 62.650u 180.543m 62.700u 178.758m
+ 62.750u 177.056m 62.800u 175.435m 62.850u 173.895m 62.900u 172.432m 62.950u 171.045m 63.000u 169.731m
+ 63.050u 168.488m 63.100u 167.312m 63.150u 166.202m 63.200u 165.155m 63.250u 164.167m 63.300u 163.238m
+ 63.350u 162.362m 63.400u 161.539m 63.450u 160.766m 63.500u 160.040m 63.550u 159.358m 63.600u 158.720m
+ 63.650u 158.121m 63.700u 157.560m 63.750u 157.035m 63.800u 156.544m 63.850u 156.085m 63.900u 155.656m
+ 63.950u 155.256m 64.000u 154.882m 64.050u 154.533m 64.100u 154.208m 64.150u 153.905m 64.200u 153.622m
+ 64.250u 153.359m 64.300u 153.114m 64.350u 152.886m 64.400u 152.675m 64.450u 152.477m 64.500u 152.294m
+ 64.550u 152.124m 64.600u 151.966m 64.650u 151.819m 64.700u 151.683m 64.750u 151.556m 64.800u 151.439m
+ 64.850u 151.330m 64.900u 151.230m 64.950u 151.136m 65.000u 151.050m 65.050u 150.970m 65.100u 150.895m
+ 65.150u 150.827m 65.200u 149.704m 65.250u 145.855m 65.300u 140.032m 65.350u 132.905m 65.400u 125.007m
+ 65.450u 116.760m 65.500u 108.494m 65.550u 100.460m 65.600u 92.844m 65.650u 85.781m 65.700u 79.363m
+ 65.750u 73.647m 65.800u 68.663m 65.850u 64.417m 65.900u 60.899m 65.950u 58.089m 66.000u 55.952m
+ 66.050u 54.450m 66.100u 53.538m 66.150u 53.171m 66.200u 53.299m 66.250u 53.875m 66.300u 54.850m
+ 66.350u 56.179m 66.400u 57.816m 66.450u 59.720m 66.500u 61.851m 66.550u 64.171m 66.600u 66.647m
+ 66.650u 69.246m 66.700u 71.942m 66.750u 74.706m 66.800u 77.516m 66.850u 80.352m 66.900u 83.194m
+ 66.950u 86.025m 67.000u 88.833m 67.050u 91.603m 67.100u 94.326m 67.150u 96.993m 67.200u 99.596m
+ 67.250u 102.129m 67.300u 104.586m 67.350u 106.965m 67.400u 109.261m 67.450u 111.473m 67.500u 113.600m
+ 67.550u 115.641m 67.600u 117.596m 67.650u 119.465m 67.700u 121.250m 67.750u 122.951m 67.800u 124.571m
+ 67.850u 126.111m 67.900u 127.573m 67.950u 128.960m 68.000u 130.273m 68.050u 131.516m 68.100u 132.691m
+ 68.150u 133.801m 68.200u 134.848m 68.250u 135.835m 68.300u 136.765m 68.350u 137.640m 68.400u 138.463m
+ 68.450u 139.236m 68.500u 139.962m 68.550u 140.643m 68.600u 141.282m 68.650u 141.881m 68.700u 142.441m
+ 68.750u 142.966m 68.800u 143.457m 68.850u 143.916m 68.900u 144.344m 68.950u 144.745m 69.000u 145.119m
+ 69.050u 145.467m 69.100u 145.793m 69.150u 146.096m 69.200u 146.378m 69.250u 146.641m 69.300u 146.886m
+ 69.350u 147.114m 69.400u 147.326m 69.450u 147.523m 69.500u 147.706m 69.550u 147.876m 69.600u 148.034m
+ 69.650u 148.181m 69.700u 148.317m 69.750u 148.444m 69.800u 148.561m 69.850u 148.670m 69.900u 148.771m
+ 69.950u 148.864m 70.000u 148.950m 70.050u 149.031m 70.100u 149.105m 70.150u 149.174m 70.200u 149.237m
+ 70.250u 149.296m 70.300u 149.350m 70.350u 149.401m 70.400u 149.447m 70.450u 149.490m 70.500u 149.530m
+ 70.550u 149.567m 70.600u 149.601m 70.650u 149.632m 70.700u 149.661m 70.750u 149.688m 70.800u 149.712m
+ 70.850u 149.735m 70.900u 149.756m 70.950u 149.775m 71.000u 149.793m 71.050u 149.810m 71.100u 149.825m
+ 71.150u 149.839m 71.200u 149.852m 71.250u 149.864m 71.300u 149.875m 71.350u 149.885m 71.400u 149.894m
+ 71.450u 149.902m 71.500u 149.910m 71.550u 149.918m 71.600u 149.924m 71.650u 149.930m 71.700u 149.936m
+ 71.750u 149.941m 71.800u 149.946m 71.850u 149.950m 71.900u 149.954m 71.950u 149.958m 72.000u 149.962m
+ 72.050u 149.965m 72.100u 149.968m 72.150u 149.970m 72.200u 149.973m 72.250u 149.975m 72.300u 149.977m
+ 72.350u 149.979m 72.400u 149.981m 72.450u 149.982m 72.500u 149.984m 72.550u 149.985m 72.600u 149.986m
+ 72.650u 149.987m 72.700u 149.988m 72.750u 149.989m 72.800u 149.990m 72.850u 149.991m 72.900u 149.992m
+ 72.950u 149.993m 73.000u 149.993m 73.050u 149.994m 73.100u 149.994m 73.150u 149.995m 73.200u 149.995m
+ 73.250u 149.996m 73.300u 149.996m 73.350u 149.996m 73.400u 149.997m 73.450u 149.997m 73.500u 149.997m
+ 73.550u 149.997m 73.600u 149.998m 73.650u 149.998m 73.700u 149.998m 73.750u 149.998m 73.800u 149.998m
+ 73.850u 149.998m 73.900u 149.999m 73.950u 149.999m 74.000u 149.999m 74.050u 149.999m 74.100u 149.999m
+ 74.150u 149.999m 74.200u 149.999m 74.250u 149.999m 74.300u 149.999m 74.350u 149.999m 74.400u 149.999m
+ 74.450u 149.999m 74.500u 150.000m 74.550u 150.000m 74.600u 150.000m 74.650u 150.000m 74.700u 150.000m
+ 74.750u 150.000m 74.800u 150.000m 74.850u 150.000m 74.900u 150.000m 74.950u 150.000m 75.000u 150.000m
+ 75.050u 150.000m 75.100u 150.000m 75.150u 150.000m 75.200u 150.000m 75.250u 150.000m 75.300u 150.000m
+ 75.350u 150.000m 75.400u 150.000m 75.450u 150.000m 75.500u 150.000m 75.550u 150.000m 75.600u 150.000m
+ 75.650u 150.000m 75.700u 150.000m 75.750u 150.000m 75.800u 150.000m 75.850u 150.000m 75.900u 150.000m
+ 75.950u 150.000m 76.000u 150.000m
+ )
rshaper shaper_far shout 1k

.options method=gear reltol=1e-4
.tran 5n 76u
.save v(strobe) v(shout) v(hit) v(sequence_done) v(hits7) v(hits6) v(hits5) v(hits4) v(hits3) v(hits2) v(hits1) v(hits0)

* strobes from their area, 5 us each
.meas tran strobe_area integ v(strobe) from=0 to=76u
.meas tran strobes param='floor(strobe_area/(vdd*5u)+0.5)'

* hit count from the output bits
.meas tran bit7 find v(hits7) at=75u
.meas tran bit6 find v(hits6) at=75u
.meas tran bit5 find v(hits5) at=75u
.meas tran bit4 find v(hits4) at=75u
.meas tran bit3 find v(hits3) at=75u
.meas tran bit2 find v(hits2) at=75u
.meas tran bit1 find v(hits1) at=75u
.meas tran bit0 find v(hits0) at=75u
.meas tran done_voltage find v(sequence_done) at=75u
.meas tran hits param='(bit7>vdd/2)*128+(bit6>vdd/2)*64+(bit5>vdd/2)*32+(bit4>vdd/2)*16+(bit3>vdd/2)*8+(bit2>vdd/2)*4+(bit1>vdd/2)*2+(bit0>vdd/2)'
.meas tran done param='done_voltage > vdd/2 ? 1 : 0'
.end
