* The logic's common-mode search on the analog top: the bench sources stand for the search
* register's outputs, and the real comparator decides. The transient runs from here with the
* bench's own step, stop and ceiling; the bench's control block resumes it once the found code
* has loaded. en rises at 1 us, so the first sample phase starts at the clk rise at 4 us. As in
* the logic, the first trial is on the pins and search rises before rst releases in cycle 1, and
* each later trial follows the decision at the clk rise that starts cycles 2 to 5, here 100 ns
* after it, while rst still clears the inputs; the found code loads at cycle 5 and acts whole in
* its amplify phase.
.save v(high) v(vdd)
.include edges.sp
.control
let cm_period = 4u
let cm_trial = 8
let cm_code = 8
let cm_cycle = 1
let cm_pause = cm_cycle*cm_period + 100n
stop when time > $&cm_pause
tran $&tran_step $&tran_stop 0 $&tran_ceiling
let cm_supply = v(vdd)[length(v(vdd)) - 1]
let cm_half = cm_supply/2
alter vcm3 dc = $&cm_supply
alter vcm2 dc = 0
alter vcm1 dc = 0
alter vcm0 dc = 0
alter vsearch dc = $&cm_supply
while cm_cycle < 5
  let cm_cycle = cm_cycle + 1
  let cm_pause = cm_cycle*cm_period + 100n
  delete all
  stop when time > $&cm_pause
  resume
  let cm_high = v(high)[length(v(high)) - 1] gt cm_half
  if cm_high = 0
    let cm_code = cm_code - cm_trial
  end
  if cm_trial = 1
    if cm_code < 15
      let cm_code = cm_code + 1
    end
    alter vsearch dc = 0
  else
    let cm_trial = cm_trial/2
    let cm_code = cm_code + cm_trial
  end
  let cm_bits = cm_code
  let cm_bit3 = floor(cm_bits/8)
  let cm_bits = cm_bits - 8*cm_bit3
  let cm_bit2 = floor(cm_bits/4)
  let cm_bits = cm_bits - 4*cm_bit2
  let cm_bit1 = floor(cm_bits/2)
  let cm_bit0 = cm_bits - 2*cm_bit1
  let cm_level3 = cm_bit3*cm_supply
  let cm_level2 = cm_bit2*cm_supply
  let cm_level1 = cm_bit1*cm_supply
  let cm_level0 = cm_bit0*cm_supply
  alter vcm3 dc = $&cm_level3
  alter vcm2 dc = $&cm_level2
  alter vcm1 dc = $&cm_level1
  alter vcm0 dc = $&cm_level0
end
delete all
.endc
