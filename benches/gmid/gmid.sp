gm/ID characterization of the g5v0d10v5 MOS devices

* The kit sets scale=1u, so W, L, areas and perimeters are given in um.
.param wid=10 len=1 vsb=0 diff=0.29
.param polarity=1

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* DEVICE UNDER TEST
xm1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w={wid} l={len} nf=1
+ ad={wid*diff} as={wid*diff} pd={2*(wid+diff)} ps={2*(wid+diff)}

* BIAS
* The gate is driven through a gain of polarity from ctl, so one positive
* sweep of ctl serves both device types.
vb b 0 0
vs s b {polarity*vsb}
vd d s {polarity*1.0}
eg g s ctl 0 {polarity}
vctl ctl 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every sweep is appended to sweep.dat, so delete the file before a run.
set appendwrite

* SWEEP AXES
set lengths = ( 0.5 1 2 4 8 20 )
set temps = ( -40 27 125 )
set vsbs = ( 0 0.5 1.0 1.5 )

* LOOP
* reset rebuilds the circuit for the new parameters and returns the
* temperature to its default, so temp is set again after it.
foreach length $lengths
  foreach source_bulk $vsbs
    alterparam len = $length
    alterparam vsb = $source_bulk
    reset
    save v(ctl)
    save @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
    save @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
    save @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
    foreach celsius $temps
      set temp = $celsius
      dc vctl 0 2.5 0.005
      let temp = 0*v(ctl) + ($celsius)
      let l = 0*v(ctl) + $length
      let vsb = 0*v(ctl) + $source_bulk
      let vgs = v(ctl)
      let id = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
      let gm = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
      let gds = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
      wrdata sweep.dat temp l vsb vgs id gm gds
      destroy all
    end
  end
end

quit
.endc

.end
