* lemtrimref model: the trim string driven with a current
.include ${header}
.include ${cells}

Vsupply vdd 0 dc ${supply}
* vref code 0 and slope code 0, with the slope tree's taps and the replica on ground
Xtrim vdd 0 top vref 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sbp 0 sap trim
Itop 0 top dc ${first}

* From zero, Newton's first step put the whole drop across the top segment,
* which overflows the res_xhigh_po body expression. The node sets share the
* first current's drop out by bar length.
${nodesets}

.control
set wr_vecnames
set wr_singlescale
let index = 0
foreach celsius ${temps}
  option temp=$celsius
  dc Itop ${first} ${last} ${step}
  wrdata string_{$&index}.txt ${taps}
  let index = index + 1
end
.endc
.end
