gantank core: the core alone between its inductor models, bench tails, code 3, vtune 0.6 V
.include ../netlist/gantank_inductor.spice
.include ../netlist/gantank_core.spice
.include ../netlist/gantank_buffer.spice
.include fixture.spice
* KLU solves the extracted core's coupling capacitors about six times faster than the default solver.
.option method=trap reltol=1e-4 klu

* SUPPLIES
vvdd vdd 0 {vdd}

* BENCH TAILS
* Code 3 runs each core tail at 1.15 mA. The sinks switch on with the pre-charge release, as
* the bias block's footers do, and the buffers take their 1.5 mA from the start.
xtaili tail_i run 0 bench_tail
xtailq tail_q run 0 bench_tail
vrun runsrc 0 pwl(0 0 5n 0 5.05n {vdd})
rrun runsrc run 1k
xbtaili btail_i vdd 0 bench_buffer_tail
xbtailq btail_q vdd 0 bench_buffer_tail

* CONTROLS
vpre presrc 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
rpre presrc pre 100
vb2 b2src 0 0
rb2 b2src band2 1k
vb1 b1src 0 {vdd}
rb1 b1src band1 1k
vb0 b0src 0 {vdd}
rb0 b0src band0 1k
vtn tunesrc 0 0.6
rtn tunesrc vtune 1k

* CORE AND ITS NEIGHBOURS
xli ip in vdd 0 gantank_inductor
xlq qp qn vdd 0 gantank_inductor
xcore ip in qp qn tail_i tail_q pre band2 band1 band0 vtune vdd 0 gantank_core
xbufi ip in outip outin btail_i vdd 0 gantank_buffer
xbufq qp qn outqp outqn btail_q vdd 0 gantank_buffer
xloadi outip outin 0 bench_load
xloadq outqp outqn 0 bench_load

* The measures count 20 periods from the first rise after 25 ns, which ends by 33.4 ns at the
* slowest corner (2.52 GHz), so the run stops at 36 ns.
.control
save v(ip) v(in) v(qp) v(qn)
tran 10p 36n 0 10p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran t_first when vi=0 rise=1 td=25n
meas tran t_last when vi=0 rise=21 td=25n
meas tran tq when vq=0 rise=1 td=t_first
let freq_ghz = 20/(t_last - t_first)/1e9
let q_lag_deg = 360*(tq - t_first)*freq_ghz*1e9
echo "freq_ghz = $&freq_ghz"
echo "q_lag_deg = $&q_lag_deg"
.endc
.end
