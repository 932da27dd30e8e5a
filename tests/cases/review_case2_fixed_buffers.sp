DICE flip-flop, slave written through one buffer per node, strike on mn1
*-----------------------------------------------------------------------
* review_case2_fixed_buffers.sp  own slave buffer per node
*-----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include review_dice_latch.sp
.temp 25

*-----------------------------------------------------------------------
* Supplies and stimulus
*-----------------------------------------------------------------------

Vvdd   vdd  0  1.2
Vvss   vss  0  0
Vd     d    0  1.2
Vclk   clk  0  pulse(0 1.2 0.5n 20p 20p 10n 20n)

*-----------------------------------------------------------------------
* Flip-flop
*-----------------------------------------------------------------------

Xclk     clk clk_n vdd vss review_inv
Xmaster  d clk clk_n mn1 mn2 mn3 mn4 vdd vss review_master
Xslave   mn1 mn2 mn3 mn4 clk clk_n sn1 sn2 sn3 sn4 vdd vss review_slave_split
Xq       sn2 q vdd vss review_inv

*-----------------------------------------------------------------------
* Strike, 1000 fC at 1.5 ns
*-----------------------------------------------------------------------

Istrike mn1 0 exp(0 11.111m 1.5n 10p 1.5n 100p)

*-----------------------------------------------------------------------
* Clock held high, then falling 100 ps and 300 ps after the strike
*-----------------------------------------------------------------------

.control
set num_threads=1

* A delay of 0 keeps the clock high to the end of the run.
foreach delay 0 100 300
  if $delay eq 0
    let width = 10e-9
    set name = still
  else
    let width = 1.5e-9 + $delay * 1e-12 - 0.52e-9
    set name = fall_{$delay}ps
  end
  alter @Vclk[pulse] = [ 0 1.2 0.5n 20p 20p $&width 20n ]
  tran 5p 3.6n 0 5p

  meas tran sn1_low  min v(sn1) from=1.5n to=2n
  meas tran sn2_high max v(sn2) from=1.5n to=2n
  meas tran sn3_low  min v(sn3) from=1.5n to=2n
  meas tran sn4_high max v(sn4) from=1.5n to=2n
  meas tran q_start  find v(q)   at=1.45n
  meas tran q_end    find v(q)   at=3.5n
  meas tran mn1_end  find v(mn1) at=3.5n
  let disturbed = (sn1_low lt 0.6) + (sn2_high gt 0.6) + (sn3_low lt 0.6) + (sn4_high gt 0.6)
  let q_wrong   = q_end lt 0.6
  let mn_wrong  = mn1_end lt 0.6
  echo "slave_nodes_disturbed_clk_{$name} = $&disturbed"
  echo "master_wrong_clk_{$name} = $&mn_wrong"
  echo "q_before_strike_clk_{$name}_v = $&q_start"
  echo "q_clk_{$name}_v = $&q_end"
  echo "q_wrong_clk_{$name} = $&q_wrong"
  destroy all
end
.endc

.end
