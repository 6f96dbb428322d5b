* operating points at 0 and 110 C at the present code, worst margins into row margin_row of worst
foreach tc 0 110
  option temp=$tc
  op
  .include margins.inc
  let slot = 0
  while slot < 13
    let cell = 13*margin_row + slot
    let worst[cell] = min(worst[cell], margin[slot])
    let slot = slot + 1
  end
  let loop_error[margin_row] = max(loop_error[margin_row], abs(margin[13]))
end
