clock phase generator bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/zamtic_clkgen.sp
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clk toggles from 1 us, high from 1, 5, 9 us and so on
vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n 1.995u 4u)
rclk clksrc clk 1k
* en rises at 6 us in a sample phase; after the measured cycle it toggles in each phase:
* falls in p1, rises with clk low, falls in p2d, rises with clk high,
* falls 15 ns after clk falls, rises with clk low, falls 20 ns after clk rises,
* rises with clk high, falls 30 ns after clk falls
ven ensrc 0 pwl(0 0 6u 0 6.005u {vdd} 18u {vdd} 18.005u 0 19.5u 0 19.505u {vdd}
+ 20.5u {vdd} 20.505u 0 22u 0 22.005u {vdd} 23.015u {vdd} 23.02u 0 23.5u 0 23.505u {vdd}
+ 25.02u {vdd} 25.025u 0 26u 0 26.005u {vdd} 27.03u {vdd} 27.035u 0)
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
tran 0.1n 28.5u 0 0.5n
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

* en low until 6 us while clk toggles
meas tran p1_off_max max v(p1) from=0.1u to=5.9u
meas tran p2_off_max max v(p2) from=0.1u to=5.9u
meas tran p2d_off_max max v(p2d) from=0.1u to=5.9u
meas tran rst_off_max max v(rst) from=0.1u to=5.9u
meas tran pref_off_min min v(pref) from=0.1u to=5.9u
let en_off_high_max_v = p1_off_max
if p2_off_max > en_off_high_max_v
  let en_off_high_max_v = p2_off_max
end
if p2d_off_max > en_off_high_max_v
  let en_off_high_max_v = p2d_off_max
end
if rst_off_max > en_off_high_max_v
  let en_off_high_max_v = rst_off_max
end
let en_off_pref_min_v = pref_off_min
print en_off_high_max_v en_off_pref_min_v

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

meas tran iavg avg i(vdd) from=9u to=17u
let idd_clkgen_ua = -iavg*1e6
print idd_clkgen_ua
.endc
.end
