Sweep-tc echo case: every code's three sweeps from a divider with a temperature coefficient
vsup sup 0 dc 1
xdut sup vref div

* b follows the supply and b2 the output, so the running drop is the drop across r1
.subckt div sup vref
vb sup b 0
r1 b b2 1k tc1=1e-3
vo b2 vref 0
r2 vref 0 2k
.ends div

.control
set numdgt=10
alter vsup dc = 1
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 0 $&sweep
echo vref 0 $&output
echo running 0 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 0 $&sweep
echo vref 0 $&output
echo running 0 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 0 $&sweep
echo vref 0 $&output
echo running 0 $&running
alter vsup dc = 1.01
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 1 $&sweep
echo vref 1 $&output
echo running 1 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 1 $&sweep
echo vref 1 $&output
echo running 1 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 1 $&sweep
echo vref 1 $&output
echo running 1 $&running
alter vsup dc = 1.02
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 2 $&sweep
echo vref 2 $&output
echo running 2 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 2 $&sweep
echo vref 2 $&output
echo running 2 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 2 $&sweep
echo vref 2 $&output
echo running 2 $&running
alter vsup dc = 1.03
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 3 $&sweep
echo vref 3 $&output
echo running 3 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 3 $&sweep
echo vref 3 $&output
echo running 3 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 3 $&sweep
echo vref 3 $&output
echo running 3 $&running
alter vsup dc = 1.04
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 4 $&sweep
echo vref 4 $&output
echo running 4 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 4 $&sweep
echo vref 4 $&output
echo running 4 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 4 $&sweep
echo vref 4 $&output
echo running 4 $&running
alter vsup dc = 1.05
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 5 $&sweep
echo vref 5 $&output
echo running 5 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 5 $&sweep
echo vref 5 $&output
echo running 5 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 5 $&sweep
echo vref 5 $&output
echo running 5 $&running
alter vsup dc = 1.06
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 6 $&sweep
echo vref 6 $&output
echo running 6 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 6 $&sweep
echo vref 6 $&output
echo running 6 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 6 $&sweep
echo vref 6 $&output
echo running 6 $&running
alter vsup dc = 1.07
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 7 $&sweep
echo vref 7 $&output
echo running 7 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 7 $&sweep
echo vref 7 $&output
echo running 7 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 7 $&sweep
echo vref 7 $&output
echo running 7 $&running
alter vsup dc = 1.08
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 8 $&sweep
echo vref 8 $&output
echo running 8 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 8 $&sweep
echo vref 8 $&output
echo running 8 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 8 $&sweep
echo vref 8 $&output
echo running 8 $&running
alter vsup dc = 1.09
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 9 $&sweep
echo vref 9 $&output
echo running 9 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 9 $&sweep
echo vref 9 $&output
echo running 9 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 9 $&sweep
echo vref 9 $&output
echo running 9 $&running
alter vsup dc = 1.1
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 10 $&sweep
echo vref 10 $&output
echo running 10 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 10 $&sweep
echo vref 10 $&output
echo running 10 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 10 $&sweep
echo vref 10 $&output
echo running 10 $&running
alter vsup dc = 1.11
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 11 $&sweep
echo vref 11 $&output
echo running 11 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 11 $&sweep
echo vref 11 $&output
echo running 11 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 11 $&sweep
echo vref 11 $&output
echo running 11 $&running
alter vsup dc = 1.12
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 12 $&sweep
echo vref 12 $&output
echo running 12 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 12 $&sweep
echo vref 12 $&output
echo running 12 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 12 $&sweep
echo vref 12 $&output
echo running 12 $&running
alter vsup dc = 1.13
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 13 $&sweep
echo vref 13 $&output
echo running 13 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 13 $&sweep
echo vref 13 $&output
echo running 13 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 13 $&sweep
echo vref 13 $&output
echo running 13 $&running
alter vsup dc = 1.14
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 14 $&sweep
echo vref 14 $&output
echo running 14 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 14 $&sweep
echo vref 14 $&output
echo running 14 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 14 $&sweep
echo vref 14 $&output
echo running 14 $&running
alter vsup dc = 1.15
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 15 $&sweep
echo vref 15 $&output
echo running 15 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 15 $&sweep
echo vref 15 $&output
echo running 15 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 15 $&sweep
echo vref 15 $&output
echo running 15 $&running
alter vsup dc = 1.16
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 16 $&sweep
echo vref 16 $&output
echo running 16 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 16 $&sweep
echo vref 16 $&output
echo running 16 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 16 $&sweep
echo vref 16 $&output
echo running 16 $&running
alter vsup dc = 1.17
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 17 $&sweep
echo vref 17 $&output
echo running 17 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 17 $&sweep
echo vref 17 $&output
echo running 17 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 17 $&sweep
echo vref 17 $&output
echo running 17 $&running
alter vsup dc = 1.18
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 18 $&sweep
echo vref 18 $&output
echo running 18 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 18 $&sweep
echo vref 18 $&output
echo running 18 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 18 $&sweep
echo vref 18 $&output
echo running 18 $&running
alter vsup dc = 1.19
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 19 $&sweep
echo vref 19 $&output
echo running 19 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 19 $&sweep
echo vref 19 $&output
echo running 19 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 19 $&sweep
echo vref 19 $&output
echo running 19 $&running
alter vsup dc = 1.2
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 20 $&sweep
echo vref 20 $&output
echo running 20 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 20 $&sweep
echo vref 20 $&output
echo running 20 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 20 $&sweep
echo vref 20 $&output
echo running 20 $&running
alter vsup dc = 1.21
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 21 $&sweep
echo vref 21 $&output
echo running 21 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 21 $&sweep
echo vref 21 $&output
echo running 21 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 21 $&sweep
echo vref 21 $&output
echo running 21 $&running
alter vsup dc = 1.22
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 22 $&sweep
echo vref 22 $&output
echo running 22 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 22 $&sweep
echo vref 22 $&output
echo running 22 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 22 $&sweep
echo vref 22 $&output
echo running 22 $&running
alter vsup dc = 1.23
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 23 $&sweep
echo vref 23 $&output
echo running 23 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 23 $&sweep
echo vref 23 $&output
echo running 23 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 23 $&sweep
echo vref 23 $&output
echo running 23 $&running
alter vsup dc = 1.24
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 24 $&sweep
echo vref 24 $&output
echo running 24 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 24 $&sweep
echo vref 24 $&output
echo running 24 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 24 $&sweep
echo vref 24 $&output
echo running 24 $&running
alter vsup dc = 1.25
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 25 $&sweep
echo vref 25 $&output
echo running 25 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 25 $&sweep
echo vref 25 $&output
echo running 25 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 25 $&sweep
echo vref 25 $&output
echo running 25 $&running
alter vsup dc = 1.26
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 26 $&sweep
echo vref 26 $&output
echo running 26 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 26 $&sweep
echo vref 26 $&output
echo running 26 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 26 $&sweep
echo vref 26 $&output
echo running 26 $&running
alter vsup dc = 1.27
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 27 $&sweep
echo vref 27 $&output
echo running 27 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 27 $&sweep
echo vref 27 $&output
echo running 27 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 27 $&sweep
echo vref 27 $&output
echo running 27 $&running
alter vsup dc = 1.28
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 28 $&sweep
echo vref 28 $&output
echo running 28 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 28 $&sweep
echo vref 28 $&output
echo running 28 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 28 $&sweep
echo vref 28 $&output
echo running 28 $&running
alter vsup dc = 1.29
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 29 $&sweep
echo vref 29 $&output
echo running 29 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 29 $&sweep
echo vref 29 $&output
echo running 29 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 29 $&sweep
echo vref 29 $&output
echo running 29 $&running
alter vsup dc = 1.3
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 30 $&sweep
echo vref 30 $&output
echo running 30 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 30 $&sweep
echo vref 30 $&output
echo running 30 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 30 $&sweep
echo vref 30 $&output
echo running 30 $&running
alter vsup dc = 1.31
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 31 $&sweep
echo vref 31 $&output
echo running 31 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 31 $&sweep
echo vref 31 $&output
echo running 31 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 31 $&sweep
echo vref 31 $&output
echo running 31 $&running
alter vsup dc = 1.32
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 32 $&sweep
echo vref 32 $&output
echo running 32 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 32 $&sweep
echo vref 32 $&output
echo running 32 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 32 $&sweep
echo vref 32 $&output
echo running 32 $&running
alter vsup dc = 1.33
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 33 $&sweep
echo vref 33 $&output
echo running 33 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 33 $&sweep
echo vref 33 $&output
echo running 33 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 33 $&sweep
echo vref 33 $&output
echo running 33 $&running
alter vsup dc = 1.34
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 34 $&sweep
echo vref 34 $&output
echo running 34 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 34 $&sweep
echo vref 34 $&output
echo running 34 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 34 $&sweep
echo vref 34 $&output
echo running 34 $&running
alter vsup dc = 1.35
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 35 $&sweep
echo vref 35 $&output
echo running 35 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 35 $&sweep
echo vref 35 $&output
echo running 35 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 35 $&sweep
echo vref 35 $&output
echo running 35 $&running
alter vsup dc = 1.36
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 36 $&sweep
echo vref 36 $&output
echo running 36 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 36 $&sweep
echo vref 36 $&output
echo running 36 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 36 $&sweep
echo vref 36 $&output
echo running 36 $&running
alter vsup dc = 1.37
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 37 $&sweep
echo vref 37 $&output
echo running 37 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 37 $&sweep
echo vref 37 $&output
echo running 37 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 37 $&sweep
echo vref 37 $&output
echo running 37 $&running
alter vsup dc = 1.38
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 38 $&sweep
echo vref 38 $&output
echo running 38 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 38 $&sweep
echo vref 38 $&output
echo running 38 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 38 $&sweep
echo vref 38 $&output
echo running 38 $&running
alter vsup dc = 1.39
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 39 $&sweep
echo vref 39 $&output
echo running 39 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 39 $&sweep
echo vref 39 $&output
echo running 39 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 39 $&sweep
echo vref 39 $&output
echo running 39 $&running
alter vsup dc = 1.4
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 40 $&sweep
echo vref 40 $&output
echo running 40 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 40 $&sweep
echo vref 40 $&output
echo running 40 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 40 $&sweep
echo vref 40 $&output
echo running 40 $&running
alter vsup dc = 1.41
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 41 $&sweep
echo vref 41 $&output
echo running 41 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 41 $&sweep
echo vref 41 $&output
echo running 41 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 41 $&sweep
echo vref 41 $&output
echo running 41 $&running
alter vsup dc = 1.42
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 42 $&sweep
echo vref 42 $&output
echo running 42 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 42 $&sweep
echo vref 42 $&output
echo running 42 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 42 $&sweep
echo vref 42 $&output
echo running 42 $&running
alter vsup dc = 1.43
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 43 $&sweep
echo vref 43 $&output
echo running 43 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 43 $&sweep
echo vref 43 $&output
echo running 43 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 43 $&sweep
echo vref 43 $&output
echo running 43 $&running
alter vsup dc = 1.44
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 44 $&sweep
echo vref 44 $&output
echo running 44 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 44 $&sweep
echo vref 44 $&output
echo running 44 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 44 $&sweep
echo vref 44 $&output
echo running 44 $&running
alter vsup dc = 1.45
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 45 $&sweep
echo vref 45 $&output
echo running 45 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 45 $&sweep
echo vref 45 $&output
echo running 45 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 45 $&sweep
echo vref 45 $&output
echo running 45 $&running
alter vsup dc = 1.46
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 46 $&sweep
echo vref 46 $&output
echo running 46 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 46 $&sweep
echo vref 46 $&output
echo running 46 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 46 $&sweep
echo vref 46 $&output
echo running 46 $&running
alter vsup dc = 1.47
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 47 $&sweep
echo vref 47 $&output
echo running 47 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 47 $&sweep
echo vref 47 $&output
echo running 47 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 47 $&sweep
echo vref 47 $&output
echo running 47 $&running
alter vsup dc = 1.48
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 48 $&sweep
echo vref 48 $&output
echo running 48 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 48 $&sweep
echo vref 48 $&output
echo running 48 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 48 $&sweep
echo vref 48 $&output
echo running 48 $&running
alter vsup dc = 1.49
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 49 $&sweep
echo vref 49 $&output
echo running 49 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 49 $&sweep
echo vref 49 $&output
echo running 49 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 49 $&sweep
echo vref 49 $&output
echo running 49 $&running
alter vsup dc = 1.5
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 50 $&sweep
echo vref 50 $&output
echo running 50 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 50 $&sweep
echo vref 50 $&output
echo running 50 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 50 $&sweep
echo vref 50 $&output
echo running 50 $&running
alter vsup dc = 1.51
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 51 $&sweep
echo vref 51 $&output
echo running 51 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 51 $&sweep
echo vref 51 $&output
echo running 51 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 51 $&sweep
echo vref 51 $&output
echo running 51 $&running
alter vsup dc = 1.52
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 52 $&sweep
echo vref 52 $&output
echo running 52 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 52 $&sweep
echo vref 52 $&output
echo running 52 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 52 $&sweep
echo vref 52 $&output
echo running 52 $&running
alter vsup dc = 1.53
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 53 $&sweep
echo vref 53 $&output
echo running 53 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 53 $&sweep
echo vref 53 $&output
echo running 53 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 53 $&sweep
echo vref 53 $&output
echo running 53 $&running
alter vsup dc = 1.54
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 54 $&sweep
echo vref 54 $&output
echo running 54 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 54 $&sweep
echo vref 54 $&output
echo running 54 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 54 $&sweep
echo vref 54 $&output
echo running 54 $&running
alter vsup dc = 1.55
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 55 $&sweep
echo vref 55 $&output
echo running 55 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 55 $&sweep
echo vref 55 $&output
echo running 55 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 55 $&sweep
echo vref 55 $&output
echo running 55 $&running
alter vsup dc = 1.56
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 56 $&sweep
echo vref 56 $&output
echo running 56 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 56 $&sweep
echo vref 56 $&output
echo running 56 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 56 $&sweep
echo vref 56 $&output
echo running 56 $&running
alter vsup dc = 1.57
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 57 $&sweep
echo vref 57 $&output
echo running 57 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 57 $&sweep
echo vref 57 $&output
echo running 57 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 57 $&sweep
echo vref 57 $&output
echo running 57 $&running
alter vsup dc = 1.58
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 58 $&sweep
echo vref 58 $&output
echo running 58 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 58 $&sweep
echo vref 58 $&output
echo running 58 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 58 $&sweep
echo vref 58 $&output
echo running 58 $&running
alter vsup dc = 1.59
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 59 $&sweep
echo vref 59 $&output
echo running 59 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 59 $&sweep
echo vref 59 $&output
echo running 59 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 59 $&sweep
echo vref 59 $&output
echo running 59 $&running
alter vsup dc = 1.6
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 60 $&sweep
echo vref 60 $&output
echo running 60 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 60 $&sweep
echo vref 60 $&output
echo running 60 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 60 $&sweep
echo vref 60 $&output
echo running 60 $&running
alter vsup dc = 1.61
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 61 $&sweep
echo vref 61 $&output
echo running 61 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 61 $&sweep
echo vref 61 $&output
echo running 61 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 61 $&sweep
echo vref 61 $&output
echo running 61 $&running
alter vsup dc = 1.62
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 62 $&sweep
echo vref 62 $&output
echo running 62 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 62 $&sweep
echo vref 62 $&output
echo running 62 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 62 $&sweep
echo vref 62 $&output
echo running 62 $&running
alter vsup dc = 1.63
dc temp 27 27 1
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 63 $&sweep
echo vref 63 $&output
echo running 63 $&running
dc temp 25 -40 -5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 63 $&sweep
echo vref 63 $&output
echo running 63 $&running
dc temp 30 105 5
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp 63 $&sweep
echo vref 63 $&output
echo running 63 $&running
quit
.endc
.end
