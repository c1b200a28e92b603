Gate capacitance of one finger of the parametric capacitor in both phases
.param vdd=1.8 pump=0

* one 5 x 4 um finger, drain and source together at the pump level, body at vss
vgate gate 0 dc 0.9 ac 1
vpump pumpnode 0 dc {pump}
xfinger pumpnode gate pumpnode 0 sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
echo "columns pump gate farad" > cv.txt
foreach level 0 1.2
  alterparam pump = $level
  reset
  foreach bias 0 0.2 0.4 0.6 0.7 0.8 0.9 1.0 1.2 1.4 1.6 1.8
    alter vgate dc = $bias
    ac lin 1 1k 1k
    let farad = -imag(i(vgate))/(2*pi*1k)
    echo "cgg $level $bias $&farad" >> cv.txt
  end
end
alterparam pump = 0
reset
alter vgate dc = 0.9
ac lin 1 1k 1k
let inverted_ff = -1e15*imag(i(vgate))/(2*pi*1k)
echo "inverted_ff = $&inverted_ff"
alterparam pump = 1.2
reset
alter vgate dc = 0.75
ac lin 1 1k 1k
let depleted_ff = -1e15*imag(i(vgate))/(2*pi*1k)
echo "depleted_ff = $&depleted_ff"
.endc
.end
