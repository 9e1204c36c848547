droop_chain: eight kit cells at ss on VDDL behind the drawn header, against the same chain on VDD

* the kit's ss models and standard cells, found through the kit's .spiceinit
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
* the extracted header, copied in by flow/run.sh
.include logic_switch.spice

vdd vdd 0 1.08

* VDDL behind the header, awake, with the core's capacitance and its switching current:
* a 300 ps triangle of 4.5 pC at every rising edge of a 200 MHz clock, 0.9 mA at 100 MHz
* operations (the 1 ps top keeps ngspice from reading a zero width as TSTOP)
xswitch vddl 0 vdd 0 logic_switch
ccore vddl 0 3p
icore vddl 0 pulse(0 29.8m 5n 150p 150p 1p 5n)

* The chains start 50 ps into the bursts at 20 ns (rise) and 25 ns (fall), so that they run
* through the deepest droop, as a path launched by the clock edge does.
vin source 0 pwl(0 0 20.05n 0 20.15n 1.08 25.05n 1.08 25.15n 0)
rin source in 500
xshape_l l0 in vddl 0 sg13g2_inv_1
xshape_r r0 in vdd 0 sg13g2_inv_1

* the chain on VDDL, each side input at its non-controlling level
xbuf_l l1 l0 vddl 0 sg13g2_buf_1
xmux_l l2 l1 0 0 vddl 0 sg13g2_mux2_1
xoai_l l3 l2 0 vddl vddl 0 sg13g2_o21ai_1
xnandb_l l4 0 l3 vddl 0 sg13g2_nand2b_1
xao_l l5 l4 vddl 0 vddl 0 sg13g2_a21o_1
xnor_l l6 l5 0 vddl 0 sg13g2_nor2_1
xnand_l l7 l6 vddl vddl vddl vddl 0 sg13g2_nand4_1
xinv_l l8 l7 vddl 0 sg13g2_inv_1
xload_l lout l8 vddl 0 sg13g2_inv_1

* the same chain on VDD
xbuf_r r1 r0 vdd 0 sg13g2_buf_1
xmux_r r2 r1 0 0 vdd 0 sg13g2_mux2_1
xoai_r r3 r2 0 vdd vdd 0 sg13g2_o21ai_1
xnandb_r r4 0 r3 vdd 0 sg13g2_nand2b_1
xao_r r5 r4 vdd 0 vdd 0 sg13g2_a21o_1
xnor_r r6 r5 0 vdd 0 sg13g2_nor2_1
xnand_r r7 r6 vdd vdd vdd vdd 0 sg13g2_nand4_1
xinv_r r8 r7 vdd 0 sg13g2_inv_1
xload_r rout r8 vdd 0 sg13g2_inv_1

* 2 fF of wire on every node
cl0 l0 0 2f
cl1 l1 0 2f
cl2 l2 0 2f
cl3 l3 0 2f
cl4 l4 0 2f
cl5 l5 0 2f
cl6 l6 0 2f
cl7 l7 0 2f
cl8 l8 0 2f
cr0 r0 0 2f
cr1 r1 0 2f
cr2 r2 0 2f
cr3 r3 0 2f
cr4 r4 0 2f
cr5 r5 0 2f
cr6 r6 0 2f
cr7 r7 0 2f
cr8 r8 0 2f

.ic v(vddl)=1.08

.control
set num_threads=1
option method=gear reltol=1e-3
let factor = 0
let deepest = 0

* run each temperature through both launches
foreach celsius -40 125
  option temp=$celsius
  tran 5p 28n 0 5p uic

    * mean of the rising and falling traversals, node 0 to node 8, at half of 1.08 V
    meas tran rise_l trig v(l0) val=0.54 fall=1 targ v(l8) val=0.54 rise=1 from=19n
    meas tran fall_l trig v(l0) val=0.54 rise=1 targ v(l8) val=0.54 fall=1 from=24n
    meas tran rise_r trig v(r0) val=0.54 fall=1 targ v(r8) val=0.54 rise=1 from=19n
    meas tran fall_r trig v(r0) val=0.54 rise=1 targ v(r8) val=0.54 fall=1 from=24n
    meas tran vddl_low min v(vddl) from=19n to=28n
    let switched = (rise_l + fall_l) / 2 * 1e9
    let ideal = (rise_r + fall_r) / 2 * 1e9
    let ratio = switched / ideal
    let drop = 1.08 - vddl_low
    echo "delay_ns_at_$celsius = $&ideal"
    echo "delay_drooped_ns_at_$celsius = $&switched"
    echo "slowdown_at_$celsius = $&ratio"
    echo "droop_v_at_$celsius = $&drop"
    if ratio > factor
      let factor = ratio
    end
    if drop > deepest
      let deepest = drop
    end
end

* the worse temperature's slowdown scales the core's late derate
echo "droop_v = $&deepest"
echo "droop_factor = $&factor"
.endc

.end
