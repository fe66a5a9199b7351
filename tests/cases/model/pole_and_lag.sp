* known answer: -100 kOhm / ((1 + s 1 us)(1 + s 0.1 us)), a current into 100 kOhm || 10 pF, then a buffered RC
iin 0 node dc 0 ac 1
rnode node 0 100k
cnode node 0 10p
ebuffer buffer 0 node 0 1
rlag buffer lag 1k
clag lag 0 100p
eout out 0 lag 0 -1
.control
ac dec 20 10k 10meg
let response = v(out)
wrdata pole_and_lag.txt response
.endc
.end
