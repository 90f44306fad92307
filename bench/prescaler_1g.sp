prescaler_1g: divide-by-5 then divide-by-4 at 1000 MHz

* plan, in carrier cycles from the first rising edge
.param fck=1000meg tck={1/fck} thigh={0.45*tck}
.param tfirst=1n tplan={tfirst+0.3*tck}
.param cyc_div5=10 cyc_div4=30 cyc_end=54 cyc_stop=60

* longest time step, raised only by the frequency sweep's low carriers
.param tstep=10p

* supplies
vdda vdda 0 {vdd}
vbuf vbuf 0 {vdd}
vddd vddd 0 {vdd}

* carrier: 40 ps edges through 1 kOhm, 45% high at mid-rail
vck ck_src 0 pulse(0 {vdd} {tfirst-20p} 40p 40p {thigh-40p} {tck})
rck ck_src ck 1k

xdut vdda 0 ck div5 po 0 prescaler

* start from a legal one-token state, so the operating point has a single answer
.ic v(xdut.n0)={vdd} v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)=0

* counters' clock buffer and its load
xpo_buf po_clk po vbuf 0 sg13g2_buf_2
xpo_load po_clk 0 cparasitic c=30f

* modulus flip-flop clocked by the buffered PO. The plan input is low for the
* flush, high for divide-by-5 and low for divide-by-4, and its last rise closes
* the count. Its edges sit 0.3 cycle after a carrier rise, clear of every PO edge.
vrst rstb 0 pwl(0 0 {tfirst+2*tck} 0 {tfirst+2*tck+100p} {vdd})
vd d_src 0 pwl(0 0
+ {tplan+cyc_div5*tck} 0 {tplan+cyc_div5*tck+100p} {vdd}
+ {tplan+cyc_div4*tck} {vdd} {tplan+cyc_div4*tck+100p} 0
+ {tplan+cyc_end*tck} 0 {tplan+cyc_end*tck+100p} {vdd})
rd d_src d 1k
xdiv5_ff div5_q po_clk d rstb vddd 0 sg13g2_dfrbpq_1
xdiv5_buf div5 div5_q vddd 0 sg13g2_buf_1

.tran {tstep} {tfirst+cyc_stop*tck}

* power and carrier load over the last divide-by-4 periods
.meas tran vdda_uw avg par('-1e6*vdd*i(vdda)') from={tplan+(cyc_div4+8)*tck} to={tplan+cyc_end*tck}
.meas tran po_buf_uw avg par('-1e6*vdd*i(vbuf)') from={tplan+(cyc_div4+8)*tck} to={tplan+cyc_end*tck}
.meas tran power_uw param='vdda_uw+po_buf_uw'
.meas tran ck_load_ff avg par('-1e15*v(ck_src)*i(vck)/(vdd*vdd*fck)') from={tplan+(cyc_div4+8)*tck} to={tplan+cyc_end*tck}

.control
set wr_singlescale
set wr_vecnames
run
let ck = v(ck)
let po = v(po_clk)
let d = v(d)
* n1 and n3 sit either side of the modulus stage
let nprev = v(xdut.n1)
let nnext = v(xdut.n3)
wrdata count_1g.dat ck po d nprev nnext
quit
.endc

.end
