* gistwire constraint deck: {title}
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

* INPUTS
* Each input is four single-edge sources in series, two for the timed edges and two
* for the edges that clock the stored value in. A pulse too short to reach the other
* rail is a triangle, whose two edges keep the slopes of their slews.
{sources}

* CELL AND LOAD
xdut {ports} {cell}
cload {output} 0 {load}

* PRESETS
{presets}

.control
set num_threads=1
set rndseed={seed}
{points}
rusage trantime
quit
.endc
.end
