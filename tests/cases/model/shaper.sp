* known answer: -4 s 1 ms / (1 + s 1 ms) / ((1 + s 0.3 us)(1 + s 0.6 us)), buffered RC sections
vin in 0 dc 0 ac 1
chigh in high 1n
rhigh high 0 1meg
ebuffer1 buffer1 0 high 0 1
rpole1 buffer1 pole1 1k
cpole1 pole1 0 300p
ebuffer2 buffer2 0 pole1 0 1
rpole2 buffer2 pole2 1k
cpole2 pole2 0 600p
eout out 0 pole2 0 -4
.control
ac dec 20 1 10meg
let response = v(out)
wrdata shaper.txt response
.endc
.end
