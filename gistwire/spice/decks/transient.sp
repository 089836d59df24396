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
vstim {pin} 0 pulse({start_level} {end_level} {edge} 10p 10p 1 2)
xdut {ports} {cell}
cload {output} 0 1f

* PRESETS
{presets}

.control
set num_threads=1
set rndseed={seed}
compose ramps values {ramps}
compose loads values {loads}
compose stops values {stops}
compose steps values {steps}
foreach p {indices}
  echo "GW start p=$p"
  let ramp = ramps[$p]
  let load = loads[$p]
  let stop = stops[$p]
  let step = steps[$p]
  let rampend = {edge} + ramp
  let last = stop - step
  alter @vstim[pulse] = [ {start_level} {end_level} {edge} $&ramp $&ramp 1 2 ]
  alter cload = $&load
  tran $&step $&stop 0 $&step
{state_measures}
  echo "GW state p=$p {state_report}"
{measures}
  echo "GW point p=$p {report}"
  destroy all
end
rusage trantime
quit
.endc
.end
