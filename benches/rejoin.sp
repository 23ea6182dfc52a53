rejoin: vlo held by the coarse comparator as the flash's capacitors rejoin a moved window, 0.5 V range
* the logic is a scripted stand-in whose fwin leads every other output by 1 ns, as in skew. the
* flash's capacitors follow the ladder from the previous frame's final window (prev) to window 4
* at phase 5 and rejoin it at each coarse decision of the next frame, on windows first, second
* and third
.include ../spice/guimon_adc.spice
.param vdd=1.8 vref=0.8
.param range_high=0
.param prev=7 first=4 second=2 third=3

* hold settles 7.3 mV above tap 2 at ss_cold, where the capacitors, still near window 4, pull vlo
* up after the two-segment move
.param level=0.134

* event times, each where fwin moves
* phases 5 to 7 are cut to one cycle because the source is held. t_join is the previous frame's
* phase 2 falling edge and t_off its phase 5
.param skew=1n edge=50p
.param t_join=5n t_off=130n
.param t_sample={t_off+62.5n}
.param t_dec0={t_sample+31.25n} t_move1={t_sample+62.5n}
.param t_dec1={t_move1+31.25n} t_move2={t_move1+62.5n}
.param t_dec2={t_move2+31.25n}

* logic stand-in
.subckt guimon_ctrl clk rst_n range_hi cmp_c q1 q2 q3 q4 q5 q6 q7 smp smp_b sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 cclk fclk fwin range_sw code0 code1 code2 code3 code4 code5 valid range_q vdd vss
vfwin a_fwin vss pwl(0 0 {t_join} 0 {t_join+edge} {vdd}
+ {t_off} {vdd} {t_off+edge} 0 {t_dec0} 0 {t_dec0+edge} {vdd}
+ {t_move1} {vdd} {t_move1+edge} 0 {t_dec1} 0 {t_dec1+edge} {vdd}
+ {t_move2} {vdd} {t_move2+edge} 0 {t_dec2} 0 {t_dec2+edge} {vdd})
vcclk a_cclk vss pwl(0 {vdd} {t_join+skew} {vdd} {t_join+skew+edge} 0
+ {t_off+skew} 0 {t_off+skew+edge} {vdd} {t_dec0+skew} {vdd} {t_dec0+skew+edge} 0
+ {t_move1+skew} 0 {t_move1+skew+edge} {vdd} {t_dec1+skew} {vdd} {t_dec1+skew+edge} 0
+ {t_move2+skew} 0 {t_move2+skew+edge} {vdd} {t_dec2+skew} {vdd} {t_dec2+skew+edge} 0)
vsmp a_smp vss pwl(0 {vdd} {t_sample+skew} {vdd} {t_sample+skew+edge} 0)
vsmpb a_smp_b vss pwl(0 0 {t_sample+skew} 0 {t_sample+skew+edge} {vdd})
xb_fwin a_fwin vss vss vdd vdd fwin sky130_fd_sc_hd__buf_2
xb_cclk a_cclk vss vss vdd vdd cclk sky130_fd_sc_hd__buf_2
xb_smp a_smp vss vss vdd vdd smp sky130_fd_sc_hd__buf_2
xb_smp_b a_smp_b vss vss vdd vdd smp_b sky130_fd_sc_hd__buf_2

* window, one-hot
xw0 sel_lo0 sel_hi1 vdd vss window_bit index=0
xw1 sel_lo1 sel_hi2 vdd vss window_bit index=1
xw2 sel_lo2 sel_hi3 vdd vss window_bit index=2
xw3 sel_lo3 sel_hi4 vdd vss window_bit index=3
xw4 sel_lo4 sel_hi5 vdd vss window_bit index=4
xw5 sel_lo5 sel_hi6 vdd vss window_bit index=5
xw6 sel_lo6 sel_hi7 vdd vss window_bit index=6
xw7 sel_lo7 sel_hi8 vdd vss window_bit index=7

* held outputs
rfclk vdd fclk 100
vrange range_level vss {vdd*range_high}
rrange range_level range_sw 100
rcode0 code0 vss 100
rcode1 code1 vss 100
rcode2 code2 vss 100
rcode3 code3 vss 100
rcode4 code4 vss 100
rcode5 code5 vss 100
rvalid valid vss 100
rrange_q range_q vss 100
.ends guimon_ctrl

* one window bit, driving sel_lo(k) and sel_hi(k+1) from buffers of their own
.subckt window_bit lo hi vdd vss index=0
vw a vss pwl(0 {vdd*(prev==index)} {t_off+skew} {vdd*(prev==index)} {t_off+skew+edge} {vdd*(first==index)}
+ {t_move1+skew} {vdd*(first==index)} {t_move1+skew+edge} {vdd*(second==index)}
+ {t_move2+skew} {vdd*(second==index)} {t_move2+skew+edge} {vdd*(third==index)})
xlo a vss vss vdd vdd lo sky130_fd_sc_hd__buf_2
xhi a vss vss vdd vdd hi sky130_fd_sc_hd__buf_2
.ends window_bit

vdd vdd 0 {vdd}
vr vrs 0 {vref}
rr vrs vref 10
vin vins 0 {level}
rin vins vin 10k
rclk clk 0 100
rrst rst_n vdd 100
rrng range_hi 0 100
xdut vin vref clk rst_n range_hi code0 code1 code2 code3 code4 code5 valid range_q vdd 0 guimon_adc

* vlo's error is a fraction of a mV read to uV; this short deck keeps the settings that the
* conversion decks gave up, reltol=1e-4 and the sparse solver (docs/notes/numerics.md)
* (here in the netlist: an `option` in the control block does not give the same run)
.option reltol=1e-4 sparse
.control
set num_threads=1
save v(xdut.vlo) v(xdut.hold) v(xdut.xcc.in) v(xdut.xcc.ip) v(xdut.coarse_iso) v(xdut.cmp_c)
+ v(xdut.fwin) v(vdd)
tran 0.1n 380n
let vhalf = 0.5*v(vdd)[0]

* each decision, at fwin's second to fourth rise
* the tap and hold are read 0.5 ns before fwin rises, with the window settled for 30 ns and the
* flash's capacitors off the ladder. the isolated inputs are read as the isolated output crosses
* mid-supply, before the tail turns on. the opening switches inject the same charge into both
* inputs, so the error is the change of in less that of ip
let error = vector(3)
let margin = vector(3)
let decision = vector(3)
let missing = 0
let k = 0
foreach rise 2 3 4
  let t_up = 1e9
  let tap = 1e9
  let hold_quiet = 1e9
  let t_iso = 1e9
  let in_iso = 1e9
  let ip_iso = 1e9
  let coarse = 1e9
  meas tran t_up when v(xdut.fwin)=$&vhalf rise=$rise
  let t_quiet = t_up - 0.5e-9
  let t_read = t_up + 25e-9
  meas tran tap find v(xdut.vlo) at=$&t_quiet
  meas tran hold_quiet find v(xdut.hold) at=$&t_quiet
  meas tran t_iso when v(xdut.coarse_iso)=$&vhalf rise=1 td=$&t_up
  meas tran in_iso find v(xdut.xcc.in) at=$&t_iso
  meas tran ip_iso find v(xdut.xcc.ip) at=$&t_iso
  meas tran coarse find v(xdut.cmp_c) at=$&t_read
  if t_up + tap + hold_quiet + t_iso + in_iso + ip_iso + coarse gt 1e8
    let missing = missing + 1
  end
  let error[k] = 1000*abs((in_iso - tap) - (ip_iso - hold_quiet))
  let margin[k] = 1000*(hold_quiet - tap)
  let decision[k] = coarse gt vhalf
  let k = k + 1
end

* figures
if missing gt 0
  echo "rejoin: $&missing decisions with a measure that found nothing"
else
  let vlo_err0_mv = error[0]
  let vlo_err1_mv = error[1]
  let vlo_err2_mv = error[2]
  let vlo_err_mv = vecmax(error)
  let hold_tap0_mv = margin[0]
  let hold_tap1_mv = margin[1]
  let hold_tap2_mv = margin[2]
  let coarse0 = decision[0]
  let coarse1 = decision[1]
  let coarse2 = decision[2]
  print hold_tap0_mv hold_tap1_mv hold_tap2_mv
  print coarse0 coarse1 coarse2
  print vlo_err0_mv vlo_err1_mv vlo_err2_mv
  print vlo_err_mv
end
.endc
.end
