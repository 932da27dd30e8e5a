DICE master latch, neighbour pair strike on mn1 and mn4
*-----------------------------------------------------------------------
* review_case1_neighbour_pair.sp  DICE master, mn1 and mn4 struck
*-----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include review_dice_latch.sp
.temp 25

*-----------------------------------------------------------------------
* Supplies and master latch
*-----------------------------------------------------------------------

Vvdd   vdd   0  1.2
Vvss   vss   0  0
Vclk   clk   0  1.2
Vclkn  clk_n 0  0
Vd     d     0  1.2

Xmaster d clk clk_n mn1 mn2 mn3 mn4 vdd vss review_master

.ic v(mn1)=1.2 v(mn2)=0 v(mn3)=1.2 v(mn4)=0

*-----------------------------------------------------------------------
* Strikes
*-----------------------------------------------------------------------

* Both sources start at 1000 fC (I0 = Q / 90 ps) and are rescaled in the loop.
Istrike1 mn1 0    exp(0 11.111m 0.5n 10p 0.5n 100p)
Istrike4 0   mn4  exp(0 11.111m 0.5n 10p 0.5n 100p)

*-----------------------------------------------------------------------
* Bisection
*-----------------------------------------------------------------------

.control
set num_threads=1

* stored state 2 ns after the strike
define flipped(s1, s2, s3, s4) (s1 lt 0.6) + (s2 gt 0.6) + (s3 lt 0.6) + (s4 gt 0.6)

tran 5p 2.6n 0 5p
meas tran v1 find v(mn1) at=2.5n
meas tran v2 find v(mn2) at=2.5n
meas tran v3 find v(mn3) at=2.5n
meas tran v4 find v(mn4) at=2.5n
let upset = flipped(v1, v2, v3, v4) eq 4
echo "upset_mn1_mn4_1000fc = $&upset"

setplot const
let low  = 1
let high = 1000
let step = 0
while step lt 10
  setplot const
  let charge  = sqrt(low * high)
  let current = charge * 1e-15 / 90e-12
  alter @Istrike1[exp] = [ 0 $&current 0.5n 10p 0.5n 100p ]
  alter @Istrike4[exp] = [ 0 $&current 0.5n 10p 0.5n 100p ]
  tran 5p 2.6n 0 5p
  meas tran v1 find v(mn1) at=2.5n
  meas tran v2 find v(mn2) at=2.5n
  meas tran v3 find v(mn3) at=2.5n
  meas tran v4 find v(mn4) at=2.5n
  let upset = flipped(v1, v2, v3, v4) eq 4
  if upset
    setplot const
    let high = charge
  else
    setplot const
    let low = charge
  end
  destroy all
  let step = step + 1
end
echo "qcrit_mn1_mn4_fc = $&high"
echo "qpass_mn1_mn4_fc = $&low"

* single strike for reference
alter @Istrike1[exp] = [ 0 11.111m 0.5n 10p 0.5n 100p ]
alter @Istrike4[exp] = [ 0 0 0.5n 10p 0.5n 100p ]
tran 5p 2.6n 0 5p
meas tran v1 find v(mn1) at=2.5n
meas tran v2 find v(mn2) at=2.5n
meas tran v3 find v(mn3) at=2.5n
meas tran v4 find v(mn4) at=2.5n
meas tran mn1_min min v(mn1) from=0.5n to=1.5n
let upset = flipped(v1, v2, v3, v4) eq 4
echo "upset_mn1_only_1000fc = $&upset"
echo "mn1_min_mn1_only_v = $&mn1_min"
.endc

.end
