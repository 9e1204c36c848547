logic_leakage: controller asleep behind the drawn header, awake idle, and the wake

* supplies: tcam_seq and the header apart, and the level of held inputs
vdd_seq vdd_seq 0 {vdd}
vdd_sw vdd_sw 0 {vdd}
vin_hi vin_hi 0 {vdd}

* Schedule on a 200 MHz bench clock (100 MHz operations): rising edge k at edge0 + k*tclk,
* sampling edges at odd k. Burst A runs reset, a write, a search and two idle operations,
* burst B the three entry edges and one more operation, and burst C the wake and a search.
* Bursts A and B must have even edge counts, because the sequencer's half toggle, not the
* grid, decides which edge samples.
.param tclk=5n
.param edge0=10n
.param edge_b=20
.param edge_c=58
.param t_sleep_on={edge0 + edge_b*tclk - 4n}
.param t_sleep_off={edge0 + edge_c*tclk + 1n}
.param t_bleed_on={edge0 + (edge_b + 8)*tclk}
.param t_bleed_off={edge0 + edge_c*tclk - 2n}
.param t_end={edge0 + (edge_c + 10)*tclk + 4n}
.csparam tclk={tclk}
.csparam edge0={edge0}
.csparam edge_c={edge_c}
.csparam t_sleep_on={t_sleep_on}
.csparam t_bleed_on={t_bleed_on}
.csparam t_end={t_end}

* clock bursts in series, through 500 ohm
vclk_a clk_a 0 pulse(0 {vdd} {edge0 - 50p} 100p 100p 2.4n {tclk} 10)
vclk_b clk_b clk_a pulse(0 {vdd} {edge0 + edge_b*tclk - 50p} 100p 100p 2.4n {tclk} 8)
vclk_c clk_src clk_b pulse(0 {vdd} {edge0 + edge_c*tclk - 50p} 100p 100p 2.4n {tclk} 11)
rclk clk_src clk 500

* reset, sleep and requests, each changing 1 ns after a sampling edge
vrst rst_src 0 pwl(0 0 7.5n 0 7.6n {vdd})
rrst rst_src rst_n 500
vsleep sleep_src 0 pwl(0 0 {t_sleep_on} 0 {t_sleep_on + 0.1n} {vdd} {t_sleep_off} {vdd} {t_sleep_off + 0.1n} 0)
rsleep sleep_src sleep 500
vwrite req_write_src 0 pwl(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
rwrite req_write_src req_write 500
vsearch req_search_src 0 pwl(0 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0
+ {t_sleep_off + 30n} 0 {t_sleep_off + 30.1n} {vdd} {t_sleep_off + 40n} {vdd} {t_sleep_off + 40.1n} 0)
rsearch req_search_src req_search 500

* write word 5
rwaddr0 vin_hi waddr0 500
rwaddr1 0 waddr1 500
rwaddr2 vin_hi waddr2 500
rwaddr3 0 waddr3 500

* the two blocks, as tcam_ctrl connects them, with 5 fF of wire on each net between them
xseq clk rst_n sleep ready addr3 addr2 addr1 addr0 hit valid second_half all_written core_rst_n
+ core_search core_write core_addr3 core_addr2 core_addr1 core_addr0 core_hit core_valid core_full
+ search write stby_p stby_a stby_l vdd_seq 0 tcam_seq
xcore clk core_rst_n second_half ready all_written req_search req_write
+ key15 key14 key13 key12 key11 key10 key9 key8 key7 key6 key5 key4 key3 key2 key1 key0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ cin15 cin14 cin13 cin12 cin11 cin10 cin9 cin8 cin7 cin6 cin5 cin4 cin3 cin2 cin1 cin0
+ waddr3 waddr2 waddr1 waddr0 core_addr3 core_addr2 core_addr1 core_addr0 core_hit core_valid core_search core_write core_full
+ arr_key15 arr_key14 arr_key13 arr_key12 arr_key11 arr_key10 arr_key9 arr_key8 arr_key7 arr_key6 arr_key5 arr_key4 arr_key3 arr_key2 arr_key1 arr_key0
+ arr_din15 arr_din14 arr_din13 arr_din12 arr_din11 arr_din10 arr_din9 arr_din8 arr_din7 arr_din6 arr_din5 arr_din4 arr_din3 arr_din2 arr_din1 arr_din0
+ arr_cin15 arr_cin14 arr_cin13 arr_cin12 arr_cin11 arr_cin10 arr_cin9 arr_cin8 arr_cin7 arr_cin6 arr_cin5 arr_cin4 arr_cin3 arr_cin2 arr_cin1 arr_cin0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ match15 match14 match13 match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0 vddl 0 tcam_core
xsw vddl stby_l vdd_sw 0 logic_switch
.include build/logic/tcam_seq.spice
.include build/logic/tcam_core.spice
cwire_half second_half 0 5f
cwire_ready ready 0 5f
cwire_written all_written 0 5f
cwire_rst core_rst_n 0 5f
cwire_search core_search 0 5f
cwire_write core_write 0 5f
cwire_addr0 core_addr0 0 5f
cwire_addr1 core_addr1 0 5f
cwire_addr2 core_addr2 0 5f
cwire_addr3 core_addr3 0 5f
cwire_hit core_hit 0 5f
cwire_valid core_valid 0 5f
cwire_full core_full 0 5f

* key 0x1234, data 0xA5C3, care 0x0F0F, and MATCH held at words 5 and 8
rkey0 0 key0 500
rkey1 0 key1 500
rkey2 vin_hi key2 500
rkey3 0 key3 500
rkey4 vin_hi key4 500
rkey5 vin_hi key5 500
rkey6 0 key6 500
rkey7 0 key7 500
rkey8 0 key8 500
rkey9 vin_hi key9 500
rkey10 0 key10 500
rkey11 0 key11 500
rkey12 vin_hi key12 500
rkey13 0 key13 500
rkey14 0 key14 500
rkey15 0 key15 500
rdin0 vin_hi din0 500
rdin1 vin_hi din1 500
rdin2 0 din2 500
rdin3 0 din3 500
rdin4 0 din4 500
rdin5 0 din5 500
rdin6 vin_hi din6 500
rdin7 vin_hi din7 500
rdin8 vin_hi din8 500
rdin9 0 din9 500
rdin10 vin_hi din10 500
rdin11 0 din11 500
rdin12 0 din12 500
rdin13 vin_hi din13 500
rdin14 0 din14 500
rdin15 vin_hi din15 500
rcin0 vin_hi cin0 500
rcin1 vin_hi cin1 500
rcin2 vin_hi cin2 500
rcin3 vin_hi cin3 500
rcin4 0 cin4 500
rcin5 0 cin5 500
rcin6 0 cin6 500
rcin7 0 cin7 500
rcin8 vin_hi cin8 500
rcin9 vin_hi cin9 500
rcin10 vin_hi cin10 500
rcin11 vin_hi cin11 500
rcin12 0 cin12 500
rcin13 0 cin13 500
rcin14 0 cin14 500
rcin15 0 cin15 500
rmatch0 0 match0 500
rmatch1 0 match1 500
rmatch2 0 match2 500
rmatch3 0 match3 500
rmatch4 0 match4 500
rmatch5 vin_hi match5 500
rmatch6 0 match6 500
rmatch7 0 match7 500
rmatch8 vin_hi match8 500
rmatch9 0 match9 500
rmatch10 0 match10 500
rmatch11 0 match11 500
rmatch12 0 match12 500
rmatch13 0 match13 500
rmatch14 0 match14 500
rmatch15 0 match15 500

* array-side and user outputs, 10 fF each
csearch search 0 10f
cwrite write 0 10f
cstby_p stby_p 0 10f
cstby_a stby_a 0 10f
cready ready 0 10f
caddr0 addr0 0 10f
caddr1 addr1 0 10f
caddr2 addr2 0 10f
caddr3 addr3 0 10f
chit hit 0 10f
cvalid valid 0 10f
carr_key0 arr_key0 0 10f
carr_key1 arr_key1 0 10f
carr_key2 arr_key2 0 10f
carr_key3 arr_key3 0 10f
carr_key4 arr_key4 0 10f
carr_key5 arr_key5 0 10f
carr_key6 arr_key6 0 10f
carr_key7 arr_key7 0 10f
carr_key8 arr_key8 0 10f
carr_key9 arr_key9 0 10f
carr_key10 arr_key10 0 10f
carr_key11 arr_key11 0 10f
carr_key12 arr_key12 0 10f
carr_key13 arr_key13 0 10f
carr_key14 arr_key14 0 10f
carr_key15 arr_key15 0 10f
carr_din0 arr_din0 0 10f
carr_din1 arr_din1 0 10f
carr_din2 arr_din2 0 10f
carr_din3 arr_din3 0 10f
carr_din4 arr_din4 0 10f
carr_din5 arr_din5 0 10f
carr_din6 arr_din6 0 10f
carr_din7 arr_din7 0 10f
carr_din8 arr_din8 0 10f
carr_din9 arr_din9 0 10f
carr_din10 arr_din10 0 10f
carr_din11 arr_din11 0 10f
carr_din12 arr_din12 0 10f
carr_din13 arr_din13 0 10f
carr_din14 arr_din14 0 10f
carr_din15 arr_din15 0 10f
carr_cin0 arr_cin0 0 10f
carr_cin1 arr_cin1 0 10f
carr_cin2 arr_cin2 0 10f
carr_cin3 arr_cin3 0 10f
carr_cin4 arr_cin4 0 10f
carr_cin5 arr_cin5 0 10f
carr_cin6 arr_cin6 0 10f
carr_cin7 arr_cin7 0 10f
carr_cin8 arr_cin8 0 10f
carr_cin9 arr_cin9 0 10f
carr_cin10 arr_cin10 0 10f
carr_cin11 arr_cin11 0 10f
carr_cin12 arr_cin12 0 10f
carr_cin13 arr_cin13 0 10f
carr_cin14 arr_cin14 0 10f
carr_cin15 arr_cin15 0 10f
csel0 sel0 0 10f
csel1 sel1 0 10f
csel2 sel2 0 10f
csel3 sel3 0 10f
csel4 sel4 0 10f
csel5 sel5 0 10f
csel6 sel6 0 10f
csel7 sel7 0 10f
csel8 sel8 0 10f
csel9 sel9 0 10f
csel10 sel10 0 10f
csel11 sel11 0 10f
csel12 sel12 0 10f
csel13 sel13 0 10f
csel14 sel14 0 10f
csel15 sel15 0 10f

* Hold VDDL empty through a kit NMOS from just after the clock stops until just before
* the wake. The unpowered core's own leakage takes microseconds at ff_hot and seconds at
* ss_cold to drain VDDL and its inner nodes, and while they drain, VDDL creeps and its
* coupling to VDD hides the header's current. The wake must also start from an empty VDDL.
* The NMOS current is measured apart and taken out of the awake figure.
vbleed_g bleed_src 0 pwl(0 0 {t_bleed_on} 0 {t_bleed_on + 0.1n} {vdd} {t_bleed_off} {vdd} {t_bleed_off + 0.1n} 0)
rbleed_g bleed_src bleed_g 500
xbleed vddl bleed_g bleed_s 0 sg13_lv_nmos w=10u l=0.13u ng=5
vbleed bleed_s 0 0

* skip the plain Newton operating point, which gmin stepping finishes anyway
.option noopiter

* Shunt every node with 1 Tohm. The cold corners otherwise crawl or stop with a time step too
* small at the clock net. The shunts add a few nA in all, which is far below the leakage at
* ff_hot where the standby row is judged, but not below it at tt and the cold corners.
.option rshunt=1e12

.control
set num_threads=1
save v(vin_hi) v(clk) v(vddl) v(stby_l) v(stby_p) v(stby_a) v(core_rst_n) v(ready) v(hit) v(valid)
+ v(addr0) v(addr1) v(addr2) v(addr3) v(search) v(write) v(bleed_g)
+ i(vdd_seq) i(vdd_sw) i(vbleed)
option klu
tran 100p $&t_end 0 1n

* quit at a transient that stopped early, so that no figure of it is read
let t_reached = time[length(time)-1]
if t_reached lt t_end - 1p
  echo "transient stopped at $&t_reached s"
  quit 1
end

rusage time tranpoints traniter
let tran_points = length(time)
echo "tran_points = $&tran_points"

let vsup = v(vin_hi)[0]
let vhalf = vsup/2
let vlow = vsup/10
let vhigh = vsup*0.9

* windows: awake idle with the clock stopped, asleep with VDDL held empty, and the wake's edges
let t_awake_from = t_sleep_on - 11n
let t_awake_to = t_sleep_on - 1n
let t_sleep_from = t_bleed_on + 100n
let t_sleep_to = edge0 + edge_c*tclk - 5n
let t_wake2 = edge0 + (edge_c + 3)*tclk
let t_wake3 = edge0 + (edge_c + 5)*tclk
let t_check = t_end - 0.5n

* currents
meas tran i_seq_awake avg i(vdd_seq) from=$&t_awake_from to=$&t_awake_to
meas tran i_sw_awake avg i(vdd_sw) from=$&t_awake_from to=$&t_awake_to
meas tran i_bleed_awake avg i(vbleed) from=$&t_awake_from to=$&t_awake_to
meas tran i_seq_sleep avg i(vdd_seq) from=$&t_sleep_from to=$&t_sleep_to
meas tran i_sw_sleep avg i(vdd_sw) from=$&t_sleep_from to=$&t_sleep_to
meas tran vddl_sleep avg v(vddl) from=$&t_sleep_from to=$&t_sleep_to
let seq_standby_ua = -i_seq_sleep*1e6
let switch_off_ua = -i_sw_sleep*1e6
let logic_standby_ua = seq_standby_ua + switch_off_ua
let logic_awake_leakage_ua = -(i_seq_awake + i_sw_awake + i_bleed_awake)*1e6
let vddl_sleep_mv = vddl_sleep*1000

* the sequence itself: the search before the sleep and the one after the wake find word 5,
* the three STBY levels are high asleep, VDDL is empty at the wake and up at the end
let sequence_errors = 0
meas tran hit_awake find v(hit) at=$&t_awake_to
meas tran addr0_awake find v(addr0) at=$&t_awake_to
meas tran addr1_awake find v(addr1) at=$&t_awake_to
meas tran addr2_awake find v(addr2) at=$&t_awake_to
meas tran addr3_awake find v(addr3) at=$&t_awake_to
let sequence_errors = sequence_errors + (hit_awake lt vhigh) + (addr0_awake lt vhigh) + (addr1_awake gt vlow)
let sequence_errors = sequence_errors + (addr2_awake lt vhigh) + (addr3_awake gt vlow)
meas tran hit_end find v(hit) at=$&t_check
meas tran addr0_end find v(addr0) at=$&t_check
meas tran addr1_end find v(addr1) at=$&t_check
meas tran addr2_end find v(addr2) at=$&t_check
meas tran addr3_end find v(addr3) at=$&t_check
meas tran vddl_end find v(vddl) at=$&t_check
let sequence_errors = sequence_errors + (hit_end lt vhigh) + (addr0_end lt vhigh) + (addr1_end gt vlow)
let sequence_errors = sequence_errors + (addr2_end lt vhigh) + (addr3_end gt vlow) + (vddl_end lt vhigh)
meas tran stby_p_sleep find v(stby_p) at=$&t_sleep_to
meas tran stby_a_sleep find v(stby_a) at=$&t_sleep_to
meas tran stby_l_sleep find v(stby_l) at=$&t_sleep_to
let sequence_errors = sequence_errors + (stby_p_sleep lt vhigh) + (stby_a_sleep lt vhigh) + (stby_l_sleep lt vhigh)

* STBY_L's entry and exit through mid-supply, and VDDL's ramp from empty
meas tran t_l_rise when v(stby_l)=$&vhalf rise=1
meas tran t_l_fall when v(stby_l)=$&vhalf fall=1
meas tran vddl_start find v(vddl) at=$&t_l_fall
let sequence_errors = sequence_errors + (vddl_start gt vlow)
let vddl_full = 0.95*vsup
meas tran t_vddl_full when v(vddl)=$&vddl_full rise=1 td=$&t_l_fall
let vddl_ramp_ns = (t_vddl_full - t_l_fall)*1e9

* Isolation: user outputs low while STBY_L is high, SEARCH and WRITE low until the wake's
* third edge, and the core held in reset until its second. The isolating gates and STBY_L
* switch on the same edge, so those two checks start 0.5 ns after STBY_L crosses mid-supply,
* far sooner than VDDL can sag.
let t_iso = t_l_rise + 0.5n
meas tran ready_max max v(ready) from=$&t_iso to=$&t_l_fall
meas tran addr0_max max v(addr0) from=$&t_iso to=$&t_l_fall
meas tran addr1_max max v(addr1) from=$&t_iso to=$&t_l_fall
meas tran addr2_max max v(addr2) from=$&t_iso to=$&t_l_fall
meas tran addr3_max max v(addr3) from=$&t_iso to=$&t_l_fall
meas tran hit_max max v(hit) from=$&t_iso to=$&t_l_fall
meas tran valid_max max v(valid) from=$&t_iso to=$&t_l_fall
meas tran search_max max v(search) from=$&t_l_rise to=$&t_wake3
meas tran write_max max v(write) from=$&t_l_rise to=$&t_wake3
meas tran rst_max max v(core_rst_n) from=$&t_iso to=$&t_wake2
let isolation_errors = (ready_max gt vlow) + (addr0_max gt vlow) + (addr1_max gt vlow) + (addr2_max gt vlow)
let isolation_errors = isolation_errors + (addr3_max gt vlow) + (hit_max gt vlow) + (valid_max gt vlow)
let isolation_errors = isolation_errors + (search_max gt vlow) + (write_max gt vlow) + (rst_max gt vlow)

echo "seq_standby_ua = $&seq_standby_ua"
echo "switch_off_ua = $&switch_off_ua"
echo "logic_standby_ua = $&logic_standby_ua"
echo "logic_awake_leakage_ua = $&logic_awake_leakage_ua"
echo "vddl_sleep_mv = $&vddl_sleep_mv"
echo "vddl_ramp_ns = $&vddl_ramp_ns"
echo "isolation_errors = $&isolation_errors"
echo "sequence_errors = $&sequence_errors"

* fail the run on a broken sequence or a leak through the isolation
if sequence_errors + isolation_errors gt 0
  echo "the sequence or the isolation failed"
  quit 1
end
.endc

.end
