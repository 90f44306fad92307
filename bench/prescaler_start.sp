prescaler_start: division after a flush from every forced ring state

* plan, in carrier cycles from the first rising edge
.param fck=1000meg tck={1/fck} thigh={0.45*tck}
.param tfirst=1n tplan={tfirst+0.3*tck}
.param cyc_div5=8 cyc_div4=18 cyc_end=26 cyc_stop=31

* forced ring state, one bit per node
.param s0=0 s1=0 s2=0 s3=0 s4=0

* supplies
vdda vdda 0 {vdd}
vbuf vbuf 0 {vdd}
vddd vddd 0 {vdd}

* carrier: 40 ps edges through 1 kOhm, 45% high at mid-rail
vck ck_src 0 pulse(0 {vdd} {tfirst-20p} 40p 40p {thigh-40p} {tck})
rck ck_src ck 1k

xdut vdda 0 ck div5 po 0 prescaler
.ic v(xdut.n0)={s0*vdd} v(xdut.n1)={s1*vdd} v(xdut.n2)={s2*vdd} v(xdut.n3)={s3*vdd} v(xdut.n4)={s4*vdd}

* counters' clock buffer and its load
xpo_buf po_clk po vbuf 0 sg13g2_buf_2
xpo_load po_clk 0 cparasitic c=30f

* modulus flip-flop clocked by the buffered PO, held in reset at first. The
* plan input holds divide-by-4 for 8 cycles, then asks for two divide-by-5 and
* two divide-by-4 periods, and its last rise closes the count.
vrst rstb 0 pwl(0 0 {tfirst+2*tck} 0 {tfirst+2*tck+100p} {vdd})
vd d_src 0 pwl(0 0
+ {tplan+cyc_div5*tck} 0 {tplan+cyc_div5*tck+100p} {vdd}
+ {tplan+cyc_div4*tck} {vdd} {tplan+cyc_div4*tck+100p} 0
+ {tplan+cyc_end*tck} 0 {tplan+cyc_end*tck+100p} {vdd})
rd d_src d 1k
xdiv5_ff div5_q po_clk d rstb vddd 0 sg13g2_dfrbpq_1
xdiv5_buf div5 div5_q vddd 0 sg13g2_buf_1

* coarse step: this bench only counts whole periods, and 32 runs must stay short
.tran 40p {tfirst+cyc_stop*tck}

.control
set wr_singlescale
set wr_vecnames
let state = 0
while state < 32
  * bits of the state, n0 first
  let b0 = state % 2
  let b1 = floor(state / 2) % 2
  let b2 = floor(state / 4) % 2
  let b3 = floor(state / 8) % 2
  let b4 = floor(state / 16) % 2
  alterparam s0 = $&b0
  alterparam s1 = $&b1
  alterparam s2 = $&b2
  alterparam s3 = $&b3
  alterparam s4 = $&b4
  reset
  run
  let ck = v(ck)
  let po = v(po_clk)
  let d = v(d)
  * n1 and n3 sit either side of the modulus stage
  let nprev = v(xdut.n1)
  let nnext = v(xdut.n3)
        set name = count_start_{$&state}.dat
  wrdata $name ck po d nprev nnext
  destroy all
  let state = state + 1
end
quit
.endc

.end
