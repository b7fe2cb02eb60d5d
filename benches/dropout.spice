husreg dropout testbench
* ============================================================================
* dropout.spice    input-output difference at 1% output drop
* ============================================================================
.include spice/husreg.spice

* ---------------------------------------------------------------- sources
vin    vin    0      {vdd}
vrefs  vrefs  0      0.7
rref   vrefs  vref   10k
ibias  vin    ibias  5u
rbias  vin    ibias  10meg

* ---------------------------------------------------------------- load
* 20 mA at 1.400 V, trimmed after the first operating point.
rload  vout   0      70
cload  vout   0      100p

xdut   vin vout vref ibias 0 vin  husreg

.control
optran 1 1 1 0 0 0
set num_threads=1
save v(vin) v(vout)

* ---------------------------------------------------------------- output at 1.95 V
alter vin dc = 1.95
op
let v0     = v(vout)
let vth    = 0.99*v0
let rdrop  = vth/0.020
alter rload resistance = rdrop
set opplot = $curplot

* ---------------------------------------------------------------- sweep down
dc vin 1.95 1.3 -1m
let vth  = {$opplot}.vth
let vi   = v(vin)
let vo   = v(vout)
let n    = length(vo)
let idx  = vector(n-1)
let low  = vo lt vth
let fall = (1-low[0,n-2])*low[1,n-1]

* first sample pair that brackets the threshold, interpolated
let first = vecmin(fall*idx + (1-fall)*n)
if first < n-1
  let k          = first
  let w          = (vth-vo[k])/(vo[k+1]-vo[k])
  let vin_x      = vi[k] + w*(vi[k+1]-vi[k])
  let dropout_mv = 1000*(vin_x-vth)
  print dropout_mv
else
  echo "dropout: the output never fell to 99% of its value at 1.95 V"
end
.endc
.end
