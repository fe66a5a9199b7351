* kamfe discriminator: delay, firing at 19.5 and 6.5 fC, input offset
.include ../spice/kamfe_disc.spice
.param threshold=0.215

vsupply vdd 0 {vdd}
vground vss 0 0

* bias current into the block
ibias_source vdd ibias 5u
rbias_shunt vdd ibias 10meg

* threshold through its source impedance
vth_source vth_far 0 {threshold}
rth_source vth_far vth 10k
cth_decouple vth 0 10p

* shaper output stand-in through 1 kOhm
* CR-(RC)^2 pulses with 1 us peaking on a 150 mV baseline, each followed by the
* opposite pulse that the injector's falling edge makes 5 us later: 97 mV at 5 us
* (19.5 fC) and 32 mV at 25 us (6.5 fC), then a slow ramp up and down.
vshaper shaper_far 0 pwl(
+ 0.000u 150.000m 5.000u 150.000m 5.050u 151.621m 5.100u 155.868m 5.150u 161.947m 5.200u 169.218m
+ 5.250u 177.170m 5.300u 185.402m 5.350u 193.600m 5.400u 201.528m 5.450u 209.009m 5.500u 215.918m
+ 5.550u 222.171m 5.600u 227.716m 5.650u 232.529m 5.700u 236.605m 5.750u 239.958m 5.800u 242.612m
+ 5.850u 244.601m 5.900u 245.966m 5.950u 246.749m 6.000u 247.000m 6.050u 246.766m 6.100u 246.094m
+ 6.150u 245.034m 6.200u 243.630m 6.250u 241.927m 6.300u 239.967m 6.350u 237.788m 6.400u 235.426m
+ 6.450u 232.917m 6.500u 230.290m 6.550u 227.573m 6.600u 224.793m 6.650u 221.971m 6.700u 219.129m
+ 6.750u 216.284m 6.800u 213.452m 6.850u 210.648m 6.900u 207.883m 6.950u 205.167m 7.000u 202.510m
+ 7.050u 199.918m 7.100u 197.398m 7.150u 194.954m 7.200u 192.590m 7.250u 190.309m 7.300u 188.112m
+ 7.350u 186.001m 7.400u 183.976m 7.450u 182.037m 7.500u 180.183m 7.550u 178.414m 7.600u 176.729m
+ 7.650u 175.124m 7.700u 173.599m 7.750u 172.152m 7.800u 170.779m 7.850u 169.479m 7.900u 168.249m
+ 7.950u 167.087m 8.000u 165.990m 8.050u 164.954m 8.100u 163.978m 8.150u 163.060m 8.200u 162.195m
+ 8.250u 161.382m 8.300u 160.618m 8.350u 159.901m 8.400u 159.228m 8.450u 158.597m 8.500u 158.006m
+ 8.550u 157.453m 8.600u 156.935m 8.650u 156.451m 8.700u 155.998m 8.750u 155.575m 8.800u 155.180m
+ 8.850u 154.811m 8.900u 154.467m 8.950u 154.146m 9.000u 153.847m 9.050u 153.568m 9.100u 153.309m
+ 9.150u 153.068m 9.200u 152.843m 9.250u 152.634m 9.300u 152.440m 9.350u 152.259m 9.400u 152.092m
+ 9.450u 151.936m 9.500u 151.791m 9.550u 151.657m 9.600u 151.532m 9.650u 151.417m 9.700u 151.310m
+ 9.750u 151.210m 9.800u 151.118m 9.850u 151.033m 9.900u 150.954m 9.950u 150.881m 10.000u 150.813m
+ 10.050u 149.130m 10.100u 144.825m 10.150u 138.692m 10.200u 131.372m 10.250u 123.374m 10.300u 115.100m
+ 10.350u 106.862m 10.400u 98.898m 10.450u 91.384m 10.500u 84.444m 10.550u 78.163m 10.600u 72.591m
+ 10.650u 67.754m 10.700u 63.655m 10.750u 60.282m 10.800u 57.609m 10.850u 55.602m 10.900u 54.222m
+ 10.950u 53.423m 11.000u 53.159m 11.050u 53.380m 11.100u 54.040m 11.150u 55.089m 11.200u 56.483m
+ 11.250u 58.177m 11.300u 60.129m 11.350u 62.301m 11.400u 64.655m 11.450u 67.158m 11.500u 69.779m
+ 11.550u 72.490m 11.600u 75.265m 11.650u 78.082m 11.700u 80.920m 11.750u 83.761m 11.800u 86.589m
+ 11.850u 89.390m 11.900u 92.152m 11.950u 94.865m 12.000u 97.519m 12.050u 100.108m 12.100u 102.626m
+ 12.150u 105.068m 12.200u 107.430m 12.250u 109.710m 12.300u 111.905m 12.350u 114.015m 12.400u 116.039m
+ 12.450u 117.977m 12.500u 119.829m 12.550u 121.597m 12.600u 123.282m 12.650u 124.885m 12.700u 126.409m
+ 12.750u 127.856m 12.800u 129.228m 12.850u 130.527m 12.900u 131.757m 12.950u 132.919m 13.000u 134.016m
+ 13.050u 135.051m 13.100u 136.026m 13.150u 136.944m 13.200u 137.809m 13.250u 138.621m 13.300u 139.385m
+ 13.350u 140.102m 13.400u 140.774m 13.450u 141.405m 13.500u 141.996m 13.550u 142.549m 13.600u 143.067m
+ 13.650u 143.551m 13.700u 144.004m 13.750u 144.427m 13.800u 144.822m 13.850u 145.190m 13.900u 145.534m
+ 13.950u 145.855m 14.000u 146.154m 14.050u 146.432m 14.100u 146.692m 14.150u 146.933m 14.200u 147.158m
+ 14.250u 147.366m 14.300u 147.561m 14.350u 147.741m 14.400u 147.909m 14.450u 148.065m 14.500u 148.209m
+ 14.550u 148.343m 14.600u 148.468m 14.650u 148.583m 14.700u 148.691m 14.750u 148.790m 14.800u 148.882m
+ 14.850u 148.967m 14.900u 149.046m 14.950u 149.119m 15.000u 149.187m 15.050u 149.249m 15.100u 149.307m
+ 15.150u 149.361m 15.200u 149.410m 15.250u 149.456m 15.300u 149.498m 15.350u 149.538m 15.400u 149.574m
+ 15.450u 149.607m 15.500u 149.638m 15.550u 149.666m 15.600u 149.693m 15.650u 149.717m 15.700u 149.739m
+ 15.750u 149.760m 15.800u 149.779m 15.850u 149.797m 15.900u 149.813m 15.950u 149.828m 16.000u 149.841m
+ 16.050u 149.854m 16.100u 149.866m 16.150u 149.877m 16.200u 149.887m 16.250u 149.896m 16.300u 149.904m
+ 16.350u 149.912m 16.400u 149.919m 16.450u 149.926m 16.500u 149.932m 16.550u 149.937m 16.600u 149.942m
+ 16.650u 149.947m 16.700u 149.951m 16.750u 149.955m 16.800u 149.959m 16.850u 149.962m 16.900u 149.965m
+ 16.950u 149.968m 17.000u 149.971m 17.050u 149.973m 17.100u 149.975m 17.150u 149.977m 17.200u 149.979m
+ 17.250u 149.981m 17.300u 149.983m 17.350u 149.984m 17.400u 149.985m 17.450u 149.987m 17.500u 149.988m
+ 17.550u 149.989m 17.600u 149.990m 17.650u 149.990m 17.700u 149.991m 17.750u 149.992m 17.800u 149.993m
+ 17.850u 149.993m 17.900u 149.994m 17.950u 149.994m 18.000u 149.995m 18.050u 149.995m 18.100u 149.996m
+ 18.150u 149.996m 18.200u 149.996m 18.250u 149.997m 18.300u 149.997m 18.350u 149.997m 18.400u 149.997m
+ 18.450u 149.998m 18.500u 149.998m 18.550u 149.998m 18.600u 149.998m 18.650u 149.998m 18.700u 149.998m
+ 18.750u 149.999m 18.800u 149.999m 18.850u 149.999m 18.900u 149.999m 18.950u 149.999m 19.000u 149.999m
+ 19.050u 149.999m 19.100u 149.999m 19.150u 149.999m 19.200u 149.999m 19.250u 149.999m 19.300u 149.999m
+ 19.350u 150.000m 19.400u 150.000m 19.450u 150.000m 19.500u 150.000m 19.550u 150.000m 19.600u 150.000m
+ 19.650u 150.000m 19.700u 150.000m 19.750u 150.000m 19.800u 150.000m 19.850u 150.000m 19.900u 150.000m
+ 19.950u 150.000m 20.000u 150.000m 20.050u 150.000m 20.100u 150.000m 20.150u 150.000m 20.200u 150.000m
+ 20.250u 150.000m 20.300u 150.000m 20.350u 150.000m 20.400u 150.000m 20.450u 150.000m 20.500u 150.000m
+ 20.550u 150.000m 20.600u 150.000m 20.650u 150.000m 20.700u 150.000m 20.750u 150.000m 20.800u 150.000m
+ 20.850u 150.000m 20.900u 150.000m 20.950u 150.000m 21.000u 150.000m 21.050u 150.000m 21.100u 150.000m
+ 21.150u 150.000m 21.200u 150.000m 21.250u 150.000m 21.300u 150.000m 21.350u 150.000m 21.400u 150.000m
+ 21.450u 150.000m 21.500u 150.000m 21.550u 150.000m 21.600u 150.000m 21.650u 150.000m 21.700u 150.000m
+ 21.750u 150.000m 21.800u 150.000m 21.850u 150.000m 21.900u 150.000m 21.950u 150.000m 22.000u 150.000m
+ 22.050u 150.000m 22.100u 150.000m 22.150u 150.000m 22.200u 150.000m 22.250u 150.000m 22.300u 150.000m
+ 22.350u 150.000m 22.400u 150.000m 22.450u 150.000m 22.500u 150.000m 22.550u 150.000m 22.600u 150.000m
+ 22.650u 150.000m 22.700u 150.000m 22.750u 150.000m 22.800u 150.000m 22.850u 150.000m 22.900u 150.000m
+ 22.950u 150.000m 23.000u 150.000m 23.050u 150.000m 23.100u 150.000m 23.150u 150.000m 23.200u 150.000m
+ 23.250u 150.000m 23.300u 150.000m 23.350u 150.000m 23.400u 150.000m 23.450u 150.000m 23.500u 150.000m
+ 23.550u 150.000m 23.600u 150.000m 23.650u 150.000m 23.700u 150.000m 23.750u 150.000m 23.800u 150.000m
+ 23.850u 150.000m 23.900u 150.000m 23.950u 150.000m 24.000u 150.000m 24.050u 150.000m 24.100u 150.000m
+ 24.150u 150.000m 24.200u 150.000m 24.250u 150.000m 24.300u 150.000m 24.350u 150.000m 24.400u 150.000m
+ 24.450u 150.000m 24.500u 150.000m 24.550u 150.000m 24.600u 150.000m 24.650u 150.000m 24.700u 150.000m
+ 24.750u 150.000m 24.800u 150.000m 24.850u 150.000m 24.900u 150.000m 24.950u 150.000m 25.000u 150.000m
+ 25.050u 150.535m 25.100u 151.936m 25.150u 153.941m 25.200u 156.340m 25.250u 158.963m 25.300u 161.679m
+ 25.350u 164.384m 25.400u 166.999m 25.450u 169.467m 25.500u 171.746m 25.550u 173.809m 25.600u 175.638m
+ 25.650u 177.226m 25.700u 178.571m 25.750u 179.677m 25.800u 180.553m 25.850u 181.209m 25.900u 181.659m
+ 25.950u 181.917m 26.000u 182.000m 26.050u 181.923m 26.100u 181.701m 26.150u 181.351m 26.200u 180.888m
+ 26.250u 180.327m 26.300u 179.680m 26.350u 178.961m 26.400u 178.182m 26.450u 177.354m 26.500u 176.487m
+ 26.550u 175.591m 26.600u 174.674m 26.650u 173.743m 26.700u 172.805m 26.750u 171.867m 26.800u 170.933m
+ 26.850u 170.007m 26.900u 169.095m 26.950u 168.200m 27.000u 167.323m 27.050u 166.468m 27.100u 165.637m
+ 27.150u 164.830m 27.200u 164.050m 27.250u 163.298m 27.300u 162.573m 27.350u 161.877m 27.400u 161.209m
+ 27.450u 160.569m 27.500u 159.957m 27.550u 159.374m 27.600u 158.818m 27.650u 158.288m 27.700u 157.785m
+ 27.750u 157.308m 27.800u 156.855m 27.850u 156.426m 27.900u 156.020m 27.950u 155.637m 28.000u 155.275m
+ 28.050u 154.933m 28.100u 154.611m 28.150u 154.308m 28.200u 154.023m 28.250u 153.755m 28.300u 153.503m
+ 28.350u 153.266m 28.400u 153.044m 28.450u 152.836m 28.500u 152.641m 28.550u 152.459m 28.600u 152.288m
+ 28.650u 152.128m 28.700u 151.979m 28.750u 151.839m 28.800u 151.709m 28.850u 151.587m 28.900u 151.474m
+ 28.950u 151.368m 29.000u 151.269m 29.050u 151.177m 29.100u 151.092m 29.150u 151.012m 29.200u 150.938m
+ 29.250u 150.869m 29.300u 150.805m 29.350u 150.745m 29.400u 150.690m 29.450u 150.639m 29.500u 150.591m
+ 29.550u 150.547m 29.600u 150.506m 29.650u 150.467m 29.700u 150.432m 29.750u 150.399m 29.800u 150.369m
+ 29.850u 150.341m 29.900u 150.315m 29.950u 150.291m 30.000u 150.268m 30.050u 149.713m 30.100u 148.293m
+ 30.150u 146.270m 30.200u 143.855m 30.250u 141.216m 30.300u 138.487m 30.350u 135.769m 30.400u 133.142m
+ 30.450u 130.663m 30.500u 128.373m 30.550u 126.301m 30.600u 124.463m 30.650u 122.867m 30.700u 121.515m
+ 30.750u 120.402m 30.800u 119.520m 30.850u 118.858m 30.900u 118.403m 30.950u 118.140m 31.000u 118.052m
+ 31.050u 118.125m 31.100u 118.343m 31.150u 118.689m 31.200u 119.149m 31.250u 119.708m 31.300u 120.352m
+ 31.350u 121.068m 31.400u 121.845m 31.450u 122.671m 31.500u 123.535m 31.550u 124.430m 31.600u 125.345m
+ 31.650u 126.275m 31.700u 127.211m 31.750u 128.148m 31.800u 129.081m 31.850u 130.005m 31.900u 130.916m
+ 31.950u 131.811m 32.000u 132.687m 32.050u 133.541m 32.100u 134.372m 32.150u 135.177m 32.200u 135.956m
+ 32.250u 136.708m 32.300u 137.433m 32.350u 138.129m 32.400u 138.796m 32.450u 139.436m 32.500u 140.047m
+ 32.550u 140.630m 32.600u 141.186m 32.650u 141.715m 32.700u 142.218m 32.750u 142.695m 32.800u 143.147m
+ 32.850u 143.576m 32.900u 143.982m 32.950u 144.365m 33.000u 144.727m 33.050u 145.068m 33.100u 145.390m
+ 33.150u 145.693m 33.200u 145.978m 33.250u 146.246m 33.300u 146.498m 33.350u 146.735m 33.400u 146.956m
+ 33.450u 147.165m 33.500u 147.359m 33.550u 147.542m 33.600u 147.713m 33.650u 147.873m 33.700u 148.022m
+ 33.750u 148.161m 33.800u 148.292m 33.850u 148.413m 33.900u 148.527m 33.950u 148.633m 34.000u 148.731m
+ 34.050u 148.823m 34.100u 148.909m 34.150u 148.988m 34.200u 149.062m 34.250u 149.131m 34.300u 149.195m
+ 34.350u 149.255m 34.400u 149.310m 34.450u 149.362m 34.500u 149.409m 34.550u 149.453m 34.600u 149.495m
+ 34.650u 149.533m 34.700u 149.568m 34.750u 149.601m 34.800u 149.631m 34.850u 149.659m 34.900u 149.685m
+ 34.950u 149.709m 35.000u 149.732m 35.050u 149.752m 35.100u 149.771m 35.150u 149.789m 35.200u 149.805m
+ 35.250u 149.821m 35.300u 149.835m 35.350u 149.847m 35.400u 149.859m 35.450u 149.870m 35.500u 149.881m
+ 35.550u 149.890m 35.600u 149.899m 35.650u 149.907m 35.700u 149.914m 35.750u 149.921m 35.800u 149.927m
+ 35.850u 149.933m 35.900u 149.938m 35.950u 149.943m 36.000u 149.948m 36.050u 149.952m 36.100u 149.956m
+ 36.150u 149.959m 36.200u 149.963m 36.250u 149.966m 36.300u 149.968m 36.350u 149.971m 36.400u 149.973m
+ 36.450u 149.975m 36.500u 149.977m 36.550u 149.979m 36.600u 149.981m 36.650u 149.982m 36.700u 149.984m
+ 36.750u 149.985m 36.800u 149.986m 36.850u 149.988m 36.900u 149.989m 36.950u 149.990m 37.000u 149.990m
+ 37.050u 149.991m 37.100u 149.992m 37.150u 149.993m 37.200u 149.993m 37.250u 149.994m 37.300u 149.994m
+ 37.350u 149.995m 37.400u 149.995m 37.450u 149.996m 37.500u 149.996m 37.550u 149.996m 37.600u 149.997m
+ 37.650u 149.997m 37.700u 149.997m 37.750u 149.997m 37.800u 149.998m 37.850u 149.998m 37.900u 149.998m
+ 37.950u 149.998m 38.000u 149.998m 38.050u 149.998m 38.100u 149.999m 38.150u 149.999m 38.200u 149.999m
+ 38.250u 149.999m 38.300u 149.999m 38.350u 149.999m 38.400u 149.999m 38.450u 149.999m 38.500u 149.999m
+ 38.550u 149.999m 38.600u 149.999m 38.650u 149.999m 38.700u 150.000m 38.750u 150.000m 38.800u 150.000m
+ 38.850u 150.000m 38.900u 150.000m 38.950u 150.000m 39.000u 150.000m 39.050u 150.000m 39.100u 150.000m
+ 39.150u 150.000m 39.200u 150.000m 39.250u 150.000m 39.300u 150.000m 39.350u 150.000m 39.400u 150.000m
+ 39.450u 150.000m 39.500u 150.000m 39.550u 150.000m 39.600u 150.000m 39.650u 150.000m 39.700u 150.000m
+ 39.750u 150.000m 39.800u 150.000m 39.850u 150.000m 39.900u 150.000m 39.950u 150.000m 40.000u 150.000m
+ 45.000u 150.000m 105.000u 280.000m 165.000u 150.000m 170.000u 150.000m
+ )
rshaper shaper_far shout 1k

xdisc shout vth hit ibias vdd vss kamfe_disc

* next stage stand-in
chit hit 0 20f

.options method=gear reltol=1e-4
.tran 5n 170u
.save v(shout) v(vth) v(hit) i(vsupply)

* delay on the 19.5 fC pulse
.meas tran cross_time when v(shout)=v(vth) rise=1
.meas tran hit_time when v(hit)='vdd/2' rise=1
.meas tran delay_ns param='(hit_time-cross_time)*1e9'

* hits on each pulse
.meas tran hit_max_19p5 max v(hit) from=5u to=24u
.meas tran hit_max_6p5 max v(hit) from=25u to=44u
.meas tran fires_19p5 param='hit_max_19p5 > vdd/2 ? 1 : 0'
.meas tran fires_6p5 param='hit_max_6p5 > vdd/2 ? 1 : 0'

* trip points on the ramp
.meas tran shout_rise find v(shout) when v(hit)='vdd/2' rise=1 from=45u
.meas tran vth_rise find v(vth) when v(hit)='vdd/2' rise=1 from=45u
.meas tran shout_fall find v(shout) when v(hit)='vdd/2' fall=1 from=105u
.meas tran vth_fall find v(vth) when v(hit)='vdd/2' fall=1 from=105u
.meas tran offset_mv param='(shout_rise-vth_rise)*1e3'
.meas tran hysteresis_mv param='(shout_rise-vth_rise-shout_fall+vth_fall)*1e3'

* supply current
.meas tran supply_ua avg i(vsupply) from=2u to=4u
.meas tran current_ua param='-supply_ua*1e6'
.end
