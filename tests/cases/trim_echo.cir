Trim echo case: the bench's echo lines from a divider with a temperature coefficient
vsup sup 0 dc 1
r1 sup out 1k tc1=1e-3
r2 out 0 2k
.control
set numdgt=10
alter vsup dc = 1
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(out)
let running = v(sup) - v(out)
echo temp 0 $&sweep
echo vref 0 $&output
echo running 0 $&running
alter vsup dc = 1.32
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(out)
let running = v(sup) - v(out)
echo temp 32 $&sweep
echo vref 32 $&output
echo running 32 $&running
alter vsup dc = 1.63
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(out)
let running = v(sup) - v(out)
echo temp 63 $&sweep
echo vref 63 $&output
echo running 63 $&running
alter vsup dc = 1.32
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(out)
let running = v(sup) - v(out)
echo temp 32 $&sweep
echo vref 32 $&output
echo running 32 $&running
dc temp -40 105 5
let sweep = "temp-sweep"
let output = v(out)
let running = v(sup) - v(out)
echo temp 32 $&sweep
echo vref 32 $&output
echo running 32 $&running
quit
.endc
.end
