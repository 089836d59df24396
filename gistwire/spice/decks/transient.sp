* gistwire transient deck: {title}
.param {switches}
{includes}
.include "{netlist}"
.temp {temperature}
.option seed={seed}

* SUPPLIES
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* SIDE INPUTS
{side_sources}

* STIMULUS AND LOAD
vstim {pin} 0 pulse({low} {high} {edge} 10p 10p 1n 1)
xdut {ports} {cell}
cload {output} 0 1f

.control
set num_threads=1
set rndseed={seed}
compose ramps values {ramps}
compose falls values {falls}
compose loads values {loads}
compose widths values {widths}
compose stops values {stops}
compose steps values {steps}
foreach p {indices}
  echo "GW start p=$p"
  let ramp = ramps[$p]
  let fall = falls[$p]
  let load = loads[$p]
  let width = widths[$p]
  let stop = stops[$p]
  let step = steps[$p]
  let rampend = {edge} + ramp
  let second = rampend + width
  let fallend = second + fall
  let last = stop - step
  alter @vstim[pulse] = [ {low} {high} {edge} $&ramp $&fall $&width 1 ]
  alter cload = $&load
  tran $&step $&stop 0 $&step
{measures}
  echo "GW point p=$p {report}"
  destroy all
end
rusage trantime
quit
.endc
.end
