select edge to a correct comparator output
.param vdd=1.2 vddd=1.2
.include "$ROOT/spice/onelac_analog.spice"

* supplies, references through 200 Ohm
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrh rh 0 0.5
rrh rh vrefh 200
vrl rl 0 0.1
rrl rl vrefl 200

* release power-down at 0.2 us to let the bias settle before the first step
vpd pd_src 0 pwl(0 {vddd} 0.2u {vddd} 0.201u 0)
xbpd pd pd_src vddd 0 sg13g2_buf_1

* Steps of k, one level each, with the input parked half an LSB from the new
* threshold. The selects and the input move 0.8 us before each edge.
*   edge (us)   3.5    4.9    6.3    7.7    9.1    10.5   11.9   13.3   14.7
*   k           15-16  16-15  16-17  17-16  30-31  31-30  1-2    2-1    0-1
*   vin at T()  16.5   14.5   17.5   15.5   31.5   29.5   2.5    0.5    1.5

* selects sel_hi = k and sel_lo = max(k-1, 0) through kit buffers on vddd
vshi0 shi0_src 0 pwl(0 {vddd} 3.5u {vddd} 3.501u 0 4.9u 0 4.901u {vddd} 5.5u {vddd} 5.501u 0 6.3u 0
+ 6.301u {vddd} 7.7u {vddd} 7.701u 0 9.1u 0 9.101u {vddd} 10.5u {vddd} 10.501u 0 11.1u 0 11.101u
+ {vddd} 11.9u {vddd} 11.901u 0 13.3u 0 13.301u {vddd} 13.9u {vddd} 13.901u 0 14.7u 0 14.701u
+ {vddd})
vshi1 shi1_src 0 pwl(0 {vddd} 3.5u {vddd} 3.501u 0 4.9u 0 4.901u {vddd} 5.5u {vddd} 5.501u 0 8.3u 0
+ 8.301u {vddd} 11.1u {vddd} 11.101u 0 11.9u 0 11.901u {vddd} 13.3u {vddd} 13.301u 0)
vshi2 shi2_src 0 pwl(0 {vddd} 3.5u {vddd} 3.501u 0 4.9u 0 4.901u {vddd} 5.5u {vddd} 5.501u 0 8.3u 0
+ 8.301u {vddd} 11.1u {vddd} 11.101u 0)
vshi3 shi3_src 0 pwl(0 {vddd} 3.5u {vddd} 3.501u 0 4.9u 0 4.901u {vddd} 5.5u {vddd} 5.501u 0 8.3u 0
+ 8.301u {vddd} 11.1u {vddd} 11.101u 0)
vshi4 shi4_src 0 pwl(0 0 3.5u 0 3.501u {vddd} 4.9u {vddd} 4.901u 0 5.5u 0 5.501u {vddd} 11.1u {vddd}
+ 11.101u 0)
vslo0 slo0_src 0 pwl(0 0 3.5u 0 3.501u {vddd} 4.9u {vddd} 4.901u 0 5.5u 0 5.501u {vddd} 6.3u {vddd}
+ 6.301u 0 7.7u 0 7.701u {vddd} 9.1u {vddd} 9.101u 0 10.5u 0 10.501u {vddd} 11.1u {vddd} 11.101u 0
+ 11.9u 0 11.901u {vddd} 13.3u {vddd} 13.301u 0)
vslo1 slo1_src 0 pwl(0 {vddd} 6.3u {vddd} 6.301u 0 7.7u 0 7.701u {vddd} 8.3u {vddd} 8.301u 0 9.1u 0
+ 9.101u {vddd} 10.5u {vddd} 10.501u 0)
vslo2 slo2_src 0 pwl(0 {vddd} 6.3u {vddd} 6.301u 0 7.7u 0 7.701u {vddd} 11.1u {vddd} 11.101u 0)
vslo3 slo3_src 0 pwl(0 {vddd} 6.3u {vddd} 6.301u 0 7.7u 0 7.701u {vddd} 11.1u {vddd} 11.101u 0)
vslo4 slo4_src 0 pwl(0 0 6.3u 0 6.301u {vddd} 7.7u {vddd} 7.701u 0 8.3u 0 8.301u {vddd} 11.1u {vddd}
+ 11.101u 0)
xbhi0 shi0 shi0_src vddd 0 sg13g2_buf_1
xbhi1 shi1 shi1_src vddd 0 sg13g2_buf_1
xbhi2 shi2 shi2_src vddd 0 sg13g2_buf_1
xbhi3 shi3 shi3_src vddd 0 sg13g2_buf_1
xbhi4 shi4 shi4_src vddd 0 sg13g2_buf_1
xblo0 slo0 slo0_src vddd 0 sg13g2_buf_1
xblo1 slo1 slo1_src vddd 0 sg13g2_buf_1
xblo2 slo2 slo2_src vddd 0 sg13g2_buf_1
xblo3 slo3 slo3_src vddd 0 sg13g2_buf_1
xblo4 slo4 slo4_src vddd 0 sg13g2_buf_1

* input through 1 kOhm
vsrc src 0 pwl(0 0.30625 4.1u 0.30625 4.11u 0.28125 5.5u 0.28125 5.51u 0.31875 6.9u 0.31875 6.91u
+ 0.29375 8.3u 0.29375 8.31u 0.49375 9.7u 0.49375 9.71u 0.46875 11.1u 0.46875 11.11u 0.13125 12.5u
+ 0.13125 12.51u 0.10625 13.9u 0.10625 13.91u 0.11875)
rin src vin 1k

* comparator outputs into kit buffers, which stand for the synchroniser inputs
xbup up_s up vddd 0 sg13g2_buf_1
xbdn dn_s dn vddd 0 sg13g2_buf_1

xdut vin vrefh vrefl pd shi0 shi1 shi2 shi3 shi4 slo0 slo1 slo2 slo3 slo4 up dn ibias pda vdda vddd 0 onelac_analog

.control
set num_threads=1
save v(vdda) v(vddd) v(vin) v(up) v(dn) v(shi0) v(slo0) v(vrefh) v(vrefl)
tran 1n 15.4u 0 5n
let half = 0.5 * v(vdda)[0]
let halfd = 0.5 * v(vddd)[0]

* source edge of each step, its direction (1 up) and whether sel_lo moves
compose edges values 3.5u 4.9u 6.3u 7.7u 9.1u 10.5u 11.9u 13.3u 14.7u
compose rising values 1 0 1 0 1 0 1 0 1
compose lower values 1 1 1 1 1 1 1 1 0

* A meas that fails keeps the old value of its vector, so each one starts
* from -1 and is counted as an error if it is still there.
let settle_ns = 0
let vrefh_kick_mv = 0
let vrefl_kick_mv = 0
let errors = 0
let index = 0
foreach name settle_15_16_ns settle_16_15_ns settle_16_17_ns settle_17_16_ns settle_30_31_ns settle_31_30_ns settle_1_2_ns settle_2_1_ns settle_0_1_ns
  let start = edges[index]
  let before = start - 5n
  let stop = start + 0.6u

  * take the edge where the first select pin crosses vddd/2
  let tedge = -1
  meas tran tedge when v(shi0)=$&halfd cross=1 from=$&start
  if lower[index] > 0.5
    let tlow = -1
    meas tran tlow when v(slo0)=$&halfd cross=1 from=$&start
    if tlow < 0
      let errors = errors + 1
    end
    if tlow < tedge
      let tedge = tlow
    end
  end
  if tedge < 0
    let errors = errors + 1
    let tedge = start
  end

  * check both outputs before the edge and at the end of the window
  let upbefore = -1
  let dnbefore = -1
  let upafter = -1
  let dnafter = -1
  meas tran upbefore find v(up) at=$&before
  meas tran dnbefore find v(dn) at=$&before
  meas tran upafter find v(up) at=$&stop
  meas tran dnafter find v(dn) at=$&stop
  let wrong = 0
  if upbefore < 0 | dnbefore < 0 | upafter < 0 | dnafter < 0
    let wrong = 1
  end
  if rising[index] > 0.5
    if upbefore < half | dnbefore > half
      let wrong = 1
    end
  else
    if dnbefore < half | upbefore > half
      let wrong = 1
    end
  end
  if upafter > half | dnafter > half
    let wrong = 1
  end

  * last crossing of vdda/2 by either output after the edge
  let tlast = tedge
  let upmax = -1
  let dnmax = -1
  meas tran upmax max v(up) from=$&tedge to=$&stop
  meas tran dnmax max v(dn) from=$&tedge to=$&stop
  if upmax < 0 | dnmax < 0
    let wrong = 1
  end
  if upmax > half
    let tup = -1
    meas tran tup when v(up)=$&half cross=last from=$&tedge to=$&stop
    if tup < 0
      let wrong = 1
    end
    if tup > tlast
      let tlast = tup
    end
  end
  if dnmax > half
    let tdn = -1
    meas tran tdn when v(dn)=$&half cross=last from=$&tedge to=$&stop
    if tdn < 0
      let wrong = 1
    end
    if tdn > tlast
      let tlast = tdn
    end
  end

  * A case whose outputs are wrong counts as not settled within its window.
  let settle = (tlast - tedge) * 1e9
  if wrong > 0
    let errors = errors + 1
    let settle = (stop - tedge) * 1e9
  end
  if settle > settle_ns
    let settle_ns = settle
  end
  echo "$name = $&settle"

  * largest excursion of each reference from its value before the edge
  let high = -1
  let highmax = -1
  let highmin = -1
  meas tran high find v(vrefh) at=$&before
  meas tran highmax max v(vrefh) from=$&before to=$&stop
  meas tran highmin min v(vrefh) from=$&before to=$&stop
  let low = -1
  let lowmax = -1
  let lowmin = -1
  meas tran low find v(vrefl) at=$&before
  meas tran lowmax max v(vrefl) from=$&before to=$&stop
  meas tran lowmin min v(vrefl) from=$&before to=$&stop
  if high < 0 | highmax < 0 | highmin < 0 | low < 0 | lowmax < 0 | lowmin < 0
    let errors = errors + 1
  end
  let kick = (highmax - high) * 1e3
  if (high - highmin) * 1e3 > kick
    let kick = (high - highmin) * 1e3
  end
  if kick > vrefh_kick_mv
    let vrefh_kick_mv = kick
  end
  let kick = (lowmax - low) * 1e3
  if (low - lowmin) * 1e3 > kick
    let kick = (low - lowmin) * 1e3
  end
  if kick > vrefl_kick_mv
    let vrefl_kick_mv = kick
  end
  let index = index + 1
end

echo "settle_ns = $&settle_ns"
echo "vrefh_kick_mv = $&vrefh_kick_mv"
echo "vrefl_kick_mv = $&vrefl_kick_mv"
echo "errors = $&errors"
.endc
.end
