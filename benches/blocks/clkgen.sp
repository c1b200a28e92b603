clock phase generator bench
.include ../../spice/zamtic_clkgen.sp
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clk toggles from 1 us, high from 1, 5, 9 us and so on
vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n 1.995u 4u)
rclk clksrc clk 1k

* en rises in the middle of clk high at 6 us and runs to the measured cycle, then falls in p1
* each later pair rises at a new place in the clock period and falls in a new place in the cycle
* rises: 3 ns before a clk rise, 3 ns after it, early in clk high, late in clk high,
* 3 ns before a clk fall, 3 ns after it, in clk low (twice, with a fall before any phase),
* with a clk rise, and early in clk high 0.5 us after a fall
* falls: 15 ns after a clk fall, in p2d, 20 ns after a clk rise, 30 ns after a clk fall,
* 3 ns before a clk rise, 40 ns after a clk fall, in clk low, 3 ns after a clk fall,
* 3 ns before a clk rise
* then within 1 ns of a clk rise, where the enable flip-flop takes en: a fall 0.5 ns before one,
* a rise 0.5 ns before one, a fall 0.5 ns after one and a rise 0.5 ns after one
ven ensrc 0 pwl(0 0 6u 0 6.005u {vdd} 18u {vdd} 18.005u 0
+ 20.997u 0 21.002u {vdd} 27.015u {vdd} 27.02u 0
+ 29.003u 0 29.008u {vdd} 36u {vdd} 36.005u 0
+ 37.2u 0 37.205u {vdd} 45.02u {vdd} 45.025u 0
+ 46.9u 0 46.905u {vdd} 51.03u {vdd} 51.035u 0
+ 54.997u 0 55.002u {vdd} 60.997u {vdd} 61.002u 0
+ 63.003u 0 63.008u {vdd} 67.04u {vdd} 67.045u 0
+ 72u 0 72.005u {vdd} 72.5u {vdd} 72.505u 0 72.8u 0 72.805u {vdd} 75.003u {vdd} 75.008u 0
+ 77u 0 77.005u {vdd} 84.997u {vdd} 85.002u 0
+ 85.5u 0 85.505u {vdd} 92.9995u {vdd} 93.0045u 0
+ 96.9995u 0 97.0045u {vdd} 105.0005u {vdd} 105.0055u 0
+ 109.0005u 0 109.0055u {vdd})
ren ensrc en 1k

xdut vdd vss clk en p1 p1b p2 pref prefb p2d p2db rst zamtic_clkgen

* loads of 60, 250, 150 and 30 fF, about 2 fF/um2 on (w+0.15)(l+0.15)
xlp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xlp1b p1b vss sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xlp2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xlpref pref vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xlprefb prefb vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xlp2d p2d vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xlp2db p2db vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xlrst rst vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

.control
save vdd clk en p1 p1b p2 pref prefb p2d p2db rst i(vdd)
tran 0.1n 121.5u 0 0.5n
let half = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]

* clk rises at 13 us
meas tran tclkr when v(clk)=$&half rise=1 td=12.9u
meas tran tp2df when v(p2d)=$&half fall=1 td=12.9u
meas tran tp2f when v(p2)=$&half fall=1 td=12.9u
meas tran tprefr when v(pref)=$&half rise=1 td=12.9u
meas tran tp1r when v(p1)=$&half rise=1 td=12.9u
meas tran trstf when v(rst)=$&half fall=1 td=12.9u
let clk_to_p2d_ns = (tp2df-tclkr)*1e9
let gap_p2d_p2_ns = (tp2f-tp2df)*1e9
let gap_p2_pref_ns = (tprefr-tp2f)*1e9
let gap_pref_p1_ns = (tp1r-tprefr)*1e9
let gap_p2_p1_ns = (tp1r-tp2f)*1e9
let rst_release_ns = (trstf-tp1r)*1e9
let rst_release_clk_ns = (trstf-tclkr)*1e9
print clk_to_p2d_ns gap_p2d_p2_ns gap_p2_pref_ns gap_pref_p1_ns gap_p2_p1_ns rst_release_ns rst_release_clk_ns

* clk falls at 15 us
meas tran tclkf when v(clk)=$&half fall=1 td=14.9u
meas tran tp1f when v(p1)=$&half fall=1 td=14.9u
meas tran tpreff when v(pref)=$&half fall=1 td=14.9u
meas tran tp2r when v(p2)=$&half rise=1 td=14.9u
meas tran tp2dr when v(p2d)=$&half rise=1 td=14.9u
meas tran trstr when v(rst)=$&half rise=1 td=14.9u
let clk_to_p1_ns = (tp1f-tclkf)*1e9
let gap_p1_pref_ns = (tpreff-tp1f)*1e9
let gap_pref_p2_ns = (tp2r-tpreff)*1e9
let gap_p2_p2d_ns = (tp2dr-tp2r)*1e9
let rst_after_p1_ns = (trstr-tp1f)*1e9
let rst_before_p2_ns = (tp2r-trstr)*1e9
print clk_to_p1_ns gap_p1_pref_ns gap_pref_p2_ns gap_p2_p2d_ns rst_after_p1_ns rst_before_p2_ns

* complement skew at both edges of each pair
let skew = vector(6)
let k = 0
set comp = ( p1b prefb p2db )
foreach pair p1 pref p2d
  let n = k/2+1
  set pairb = $comp[$&n]
  meas tran ta when v($pair)=$&half rise=1 td=12.9u
  meas tran tb when v($pairb)=$&half fall=1 td=12.9u
  let skew[k] = abs(ta-tb)*1e9
  meas tran ta when v($pair)=$&half fall=1 td=12.9u
  meas tran tb when v($pairb)=$&half rise=1 td=12.9u
  let skew[k+1] = abs(ta-tb)*1e9
  let k = k+2
end
let skew_max_ns = vecmax(skew)
print skew_max_ns

* 10 to 90% edges of every output
let edge = vector(16)
let k = 0
foreach out p1 p1b p2 pref prefb p2d p2db rst
  meas tran tr trig v($out) val=$&lo rise=1 td=12.9u targ v($out) val=$&hi rise=1 td=12.9u
  meas tran tf trig v($out) val=$&hi fall=1 td=12.9u targ v($out) val=$&lo fall=1 td=12.9u
  let edge[k] = tr*1e9
  let edge[k+1] = tf*1e9
  let k = k+2
end
let edge_max_ns = vecmax(edge)
print edge_max_ns

* overlaps over the whole run, en toggles included, as the lower of each pair
let p2_low = v(vdd)-v(p2)
let ov_p1_prefb_v = vecmax((v(p1)+v(prefb)-abs(v(p1)-v(prefb)))/2)
let ov_p1_p2_v = vecmax((v(p1)+v(p2)-abs(v(p1)-v(p2)))/2)
let ov_p1_p2d_v = vecmax((v(p1)+v(p2d)-abs(v(p1)-v(p2d)))/2)
let ov_pref_p2_v = vecmax((v(pref)+v(p2)-abs(v(pref)-v(p2)))/2)
let ov_pref_p2d_v = vecmax((v(pref)+v(p2d)-abs(v(pref)-v(p2d)))/2)
let ov_p2d_p2low_v = vecmax((v(p2d)+p2_low-abs(v(p2d)-p2_low))/2)
print ov_p1_prefb_v ov_p1_p2_v ov_p1_p2d_v ov_pref_p2_v ov_pref_p2d_v ov_p2d_p2low_v
let overlap_max_v = ov_p1_prefb_v
foreach ov ov_p1_p2_v ov_p1_p2d_v ov_pref_p2_v ov_pref_p2d_v ov_p2d_p2low_v
  if $ov > overlap_max_v
    let overlap_max_v = $ov
  end
end
print overlap_max_v

meas tran iavg avg i(vdd) from=13u to=17u
let idd_clkgen_ua = -iavg*1e6
print idd_clkgen_ua

* every edge at half supply, in order, with 1 s after the last
foreach signal clk en p1 p2 p2d pref rst
  let above = v($signal) gt half
  let points = length(above)
  let steps = above[1,points-1] - above[0,points-2]
  let count = floor(mean(steps gt 0)*(points-1) + 0.5)
  let edges = vector(count+1)
  let k = 0
  while k lt count
    let j = k+1
    meas tran edge_time when v($signal)=$&half rise=$&j
    let edges[k] = edge_time
    let k = k+1
  end
  let edges[k] = 1
  let rises_$signal = count
  let rise_$signal = edges
  let count = floor(mean(steps lt 0)*(points-1) + 0.5)
  let edges = vector(count+1)
  let k = 0
  while k lt count
    let j = k+1
    meas tran edge_time when v($signal)=$&half fall=$&j
    let edges[k] = edge_time
    let k = k+1
  end
  let edges[k] = 1
  let falls_$signal = count
  let fall_$signal = edges
end

* a sample phase is whole when p1 starts within late_limit of a clk rise and lasts until clk falls
* 150 ns is 45 ns beyond the slowest start in steady running, 105 ns at ss, 1.62 V, 70 C
* a p1 pulse that en cuts, or the end of the run, is neither whole nor short
let late_limit = 150e-9
let whole = 0*vector(rises_p1+1)
let short_sample_phases = 0
let sample_phases = 0
let clk_to_p1_max_ns = 0
let rst_release_min_ns = 1e9
let rst_release_max_ns = 0
let rst_release_clk_min_ns = 1e9
let rst_release_clk_max_ns = 0
let rst_late = 0
let k = 0
while k lt rises_p1
  let start = rise_p1[k]
  let stop = fall_p1[k]
  let clock_rise = -1
  let j = 0
  while rise_clk[j] le start
    let clock_rise = rise_clk[j]
    let j = j+1
  end
  let j = 0
  while fall_clk[j] le start
    let j = j+1
  end
  let clock_fall = fall_clk[j]
  let cut = 0
  if stop gt 0.5
    let cut = 1
  end
  let j = 0
  while j lt falls_en
    if fall_en[j] gt start
      if fall_en[j] lt stop
        let cut = 1
      end
    end
    let j = j+1
  end
  let incomplete = 0
  if start - clock_rise gt late_limit
    let incomplete = 1
  end
  if stop lt clock_fall - 2e-9
    let incomplete = 1
  end
  if cut eq 0
    if incomplete eq 1
      let short_sample_phases = short_sample_phases + 1
    else
      let whole[k] = 1
      let sample_phases = sample_phases + 1
      let delay_ns = (start - clock_rise)*1e9
      if delay_ns gt clk_to_p1_max_ns
        let clk_to_p1_max_ns = delay_ns
      end
      let j = 0
      while fall_rst[j] le start
        let j = j+1
      end
      let release_ns = (fall_rst[j] - start)*1e9
      if release_ns lt rst_release_min_ns
        let rst_release_min_ns = release_ns
      end
      if release_ns gt rst_release_max_ns
        let rst_release_max_ns = release_ns
      end
      let release_ns = (fall_rst[j] - clock_rise)*1e9
      if release_ns lt rst_release_clk_min_ns
        let rst_release_clk_min_ns = release_ns
      end
      if release_ns gt rst_release_clk_max_ns
        let rst_release_clk_max_ns = release_ns
      end
      meas tran rst_at_start find v(rst) at=$&start
      if rst_at_start lt half
        let rst_late = rst_late + 1
      end
    end
  end
  let k = k+1
end

* an amplify edge (p2 or p2d rising, and pref falling too) needs a whole sample phase since en last rose
* an edge after en falls comes from a sequence that had already started, and is counted apart
let early_amplify_edges = 0
let disabled_amplify_edges = 0
let amplify_edges = 0
foreach list rise_p2 rise_p2d fall_pref
  let times = $list
  let k = 0
  while times[k] lt 0.5
    let moment = times[k]
    let enable_rise = -1
    let j = 0
    while rise_en[j] le moment
      let enable_rise = rise_en[j]
      let j = j+1
    end
    let enable_fall = -1
    let j = 0
    while fall_en[j] le moment
      let enable_fall = fall_en[j]
      let j = j+1
    end
    let sampled = 0
    let j = 0
    while j lt rises_p1
      if whole[j] eq 1
        if rise_p1[j] gt enable_rise
          if fall_p1[j] lt moment
            let sampled = 1
          end
        end
      end
      let j = j+1
    end
    if enable_rise lt 0
      let sampled = 0
    end
    if sampled eq 0
      let early_amplify_edges = early_amplify_edges + 1
    end
    if enable_fall gt enable_rise
      let disabled_amplify_edges = disabled_amplify_edges + 1
    end
    let amplify_edges = amplify_edges + 1
    let k = k+1
  end
end

* p2 rise to the next p2d rise, over every amplify phase
let p2_to_p2d_min_ns = 1e9
let k = 0
while k lt rises_p2d
  let j = 0
  while rise_p2[j+1] lt rise_p2d[k]
    let j = j+1
  end
  let delay_ns = (rise_p2d[k] - rise_p2[j])*1e9
  if delay_ns lt p2_to_p2d_min_ns
    let p2_to_p2d_min_ns = delay_ns
  end
  let k = k+1
end

* clk fall to the next p2d rise, over every amplify phase
let clk_to_p2d_rise_min_ns = 1e9
let clk_to_p2d_rise_max_ns = 0
let k = 0
while k lt rises_p2d
  let j = 0
  while fall_clk[j+1] lt rise_p2d[k]
    let j = j+1
  end
  let delay_ns = (rise_p2d[k] - fall_clk[j])*1e9
  if delay_ns lt clk_to_p2d_rise_min_ns
    let clk_to_p2d_rise_min_ns = delay_ns
  end
  if delay_ns gt clk_to_p2d_rise_max_ns
    let clk_to_p2d_rise_max_ns = delay_ns
  end
  let k = k+1
end

* every switch open and the bottom plates at vref while en is low, from 300 ns after it falls
let disabled_high_max_v = 0
let disabled_pref_min_v = 10
let k = -1
while k lt falls_en
  if k lt 0
    let from = 0.1e-6
  else
    let from = fall_en[k] + 300e-9
  end
  let to = rise_en[k+1] - 5e-9
  if to gt 121.5e-6
    let to = 121.5e-6
  end
  if to gt from
    foreach signal p1 p2 p2d rst
      meas tran level max v($signal) from=$&from to=$&to
      if level gt disabled_high_max_v
        let disabled_high_max_v = level
      end
    end
    meas tran level min v(pref) from=$&from to=$&to
    if level lt disabled_pref_min_v
      let disabled_pref_min_v = level
    end
  end
  let k = k+1
end

echo
echo results
print rises_en sample_phases amplify_edges
print early_amplify_edges short_sample_phases rst_late disabled_amplify_edges
print p2_to_p2d_min_ns gap_p2_p2d_ns clk_to_p1_max_ns
print rst_release_ns rst_release_min_ns rst_release_max_ns
print rst_release_clk_min_ns rst_release_clk_max_ns
print clk_to_p2d_rise_min_ns clk_to_p2d_rise_max_ns
print disabled_high_max_v disabled_pref_min_v
print overlap_max_v skew_max_ns edge_max_ns idd_clkgen_ua
.endc
.end
