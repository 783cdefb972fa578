PMOS pair unit V_SG at 2.5 V and 85 C

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* The deck is lowercased when it is read, so the model path is kept in a
* case-sensitive variable. The circuit is built with circbyline because
* .lib cannot change corner inside one circuit.
setcs modellib = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

foreach corner tt ss ff sf fs

  * build the four units
  circbyline * pair unit $corner
  circbyline .lib $modellib $corner
  circbyline .temp 85
  circbyline vg g 0 1.25
  circbyline vb b 0 2.5
  circbyline i1s 0 s1s 150n
  circbyline i1b 0 s1b 150n
  circbyline i2s 0 s2s 150n
  circbyline i2b 0 s2b 150n
  circbyline x1s 0 g s1s s1s sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
  circbyline x1b 0 g s1b b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
  circbyline x2s 0 g s2s s2s sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
  circbyline x2b 0 g s2b b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
  circbyline .end

  op

  * print V_SG and tail headroom
  let vsg1s = v(s1s) - v(g)
  let vsg1b = v(s1b) - v(g)
  let vsg2s = v(s2s) - v(g)
  let vsg2b = v(s2b) - v(g)
  let room1s = 2.5 - 1.25 - vsg1s
  let room1b = 2.5 - 1.25 - vsg1b
  let room2s = 2.5 - 1.25 - vsg2s
  let room2b = 2.5 - 1.25 - vsg2b
  echo "corner = $corner, l = 1, body = source, vsg = $&vsg1s, headroom = $&room1s"
  echo "corner = $corner, l = 1, body = 2.5, vsg = $&vsg1b, headroom = $&room1b"
  echo "corner = $corner, l = 2, body = source, vsg = $&vsg2s, headroom = $&room2s"
  echo "corner = $corner, l = 2, body = 2.5, vsg = $&vsg2b, headroom = $&room2b"

  * drop the corner before the next one
  destroy all
  remcirc
end

quit
.endc
.end
