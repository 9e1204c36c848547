phase_driver: search and write phase gaps at the far ends

* power the block
vdd vdd 0 {vdd}

* model a wire as three RC sections, far end behind r
.subckt wire near far vss c=80f r=100
r1 near w1 {r/3}
r2 w1 w2 {r/3}
r3 w2 far {r/3}
c0 near vss {c/6}
c1 w1 vss {c/3}
c2 w2 vss {c/3}
c3 far vss {c/6}
.ends wire

* drive one search and one write through 500 ohm
vsearch search_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd})
vwrite write_src 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 13n 0 13.1n {vdd})
rsearch search_src search 500
rwrite write_src write 500

xphase search write pre_b eval lat blpre_b we wlen vdd 0 phase_driver

* load EVAL with 1.4 mm of wire and 256 stack gates of 0.4u
xeval_wire eval eval_far 0 wire c=280f r=100
xeval_gates 0 eval_far 0 0 sg13_lv_nmos w=102.4u l=0.13u ng=32 m=1

* load PRE_B with 400 um of wire and 16 precharge gates of 2u
xpre_wire pre_b pre_far 0 wire c=80f r=100
xpre_gates vdd pre_far vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1

* load LAT with 400 um of wire and 16 latches of two 1u clock gates
xlat_wire lat lat_far 0 wire c=80f r=100
xlat_gates_n 0 lat_far 0 0 sg13_lv_nmos w=16u l=0.13u ng=16 m=1
xlat_gates_p vdd lat_far vdd vdd sg13_lv_pmos w=16u l=0.13u ng=16 m=1

* load BLPRE_B with 400 um of wire and 16 columns at 2.6u of gate each
xblpre_wire blpre_b blpre_far 0 wire c=80f r=100
xblpre_gates vdd blpre_far vdd vdd sg13_lv_pmos w=39u l=0.13u ng=30 m=1

* load WE with 400 um of wire and 16 columns at four 1u gates each
xwe_wire we we_far 0 wire c=80f r=100
xwe_gates 0 we_far 0 0 sg13_lv_nmos w=60u l=0.13u ng=60 m=1

* load WLEN with 400 um of wire and 16 NAND inputs
xwlen_wire wlen wlen_far 0 wire c=80f r=100
xwlen_gates_n 0 wlen_far 0 0 sg13_lv_nmos w=12u l=0.13u ng=15 m=1
xwlen_gates_p vdd wlen_far vdd vdd sg13_lv_pmos w=9u l=0.13u ng=15 m=1

.control
set num_threads=1
save v(vdd) v(search) v(write) v(lat_far) v(eval_far) v(pre_far) v(wlen_far) v(we_far) v(blpre_far)
echo "running one search and one write"

* Limit the step to 20 ps: at 50 ps the write gap at sf_cold reads 5 ps too wide.
tran 10p 17n 0 20p

* report the cost of the transient
rusage time
let tran_points = length(time)
echo "tran_points = $&tran_points"

let vsupply = v(vdd)[0]
let vhalf = vsupply/2

* measure the search phase gaps at mid-supply, far ends
meas tran t_lat_eval trig v(lat_far) val=$&vhalf fall=1 targ v(eval_far) val=$&vhalf fall=1
meas tran t_eval_pre trig v(eval_far) val=$&vhalf fall=1 targ v(pre_far) val=$&vhalf fall=1
meas tran t_pre_eval trig v(pre_far) val=$&vhalf rise=1 targ v(eval_far) val=$&vhalf rise=1
meas tran t_eval_lat trig v(eval_far) val=$&vhalf rise=1 targ v(lat_far) val=$&vhalf rise=1

* measure the write phase gaps the same way
meas tran t_wlen_we trig v(wlen_far) val=$&vhalf fall=1 targ v(we_far) val=$&vhalf fall=1
meas tran t_we_blpre trig v(we_far) val=$&vhalf fall=1 targ v(blpre_far) val=$&vhalf fall=1
meas tran t_blpre_we trig v(blpre_far) val=$&vhalf rise=1 targ v(we_far) val=$&vhalf rise=1
meas tran t_we_wlen trig v(we_far) val=$&vhalf rise=1 targ v(wlen_far) val=$&vhalf rise=1

let lat_eval_gap_ps = t_lat_eval*1e12
let eval_pre_gap_ps = t_eval_pre*1e12
let pre_eval_gap_ps = t_pre_eval*1e12
let eval_lat_gap_ps = t_eval_lat*1e12
let wlen_we_gap_ps = t_wlen_we*1e12
let we_blpre_gap_ps = t_we_blpre*1e12
let blpre_we_gap_ps = t_blpre_we*1e12
let we_wlen_gap_ps = t_we_wlen*1e12
let min_gap_ps = lat_eval_gap_ps
if eval_pre_gap_ps lt min_gap_ps
  let min_gap_ps = eval_pre_gap_ps
end
if pre_eval_gap_ps lt min_gap_ps
  let min_gap_ps = pre_eval_gap_ps
end
if wlen_we_gap_ps lt min_gap_ps
  let min_gap_ps = wlen_we_gap_ps
end
if we_blpre_gap_ps lt min_gap_ps
  let min_gap_ps = we_blpre_gap_ps
end
if blpre_we_gap_ps lt min_gap_ps
  let min_gap_ps = blpre_we_gap_ps
end
if we_wlen_gap_ps lt min_gap_ps
  let min_gap_ps = we_wlen_gap_ps
end
echo "lat_eval_gap_ps = $&lat_eval_gap_ps"
echo "eval_pre_gap_ps = $&eval_pre_gap_ps"
echo "pre_eval_gap_ps = $&pre_eval_gap_ps"
echo "eval_lat_gap_ps = $&eval_lat_gap_ps"
echo "wlen_we_gap_ps = $&wlen_we_gap_ps"
echo "we_blpre_gap_ps = $&we_blpre_gap_ps"
echo "blpre_we_gap_ps = $&blpre_we_gap_ps"
echo "we_wlen_gap_ps = $&we_wlen_gap_ps"
echo "min_gap_ps = $&min_gap_ps"
.endc

.end
