* lemtrimref model: one bar of each resistor at its working current
.include ${header}

* each bar fed by its own source, read at its end and across its body
${bars}

.control
set wr_vecnames
set wr_singlescale
let index = 0
foreach celsius ${temps}
  option temp=$celsius
  op
  print ${reads} > bars_{$&index}.txt
  let index = index + 1
end
.endc
.end
