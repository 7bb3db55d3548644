sense amplifier offset search
* Each trial is one transient with two reads. The first sets Q with a large
* differential (prior), the second applies the trial differential dv (BL -
* BLB), with the falling side at VDD - |dv| and the other side at VDD.
* Two bisections, one from Q = 0 and one from Q = 1, bracket the trip point
* to under 1 mV. The offset is their mean and the hysteresis their gap.

.param dv=0 prior=-0.2 edge=0.1n rsrc=200

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* BITLINES
vbl bl_s 0 pwl(0 {vdd}
+ 0.2n {vdd} 0.5n {vdd-max(-prior,0)} 2.1n {vdd-max(-prior,0)} 2.2n {vdd}
+ 2.4n {vdd} 2.7n {vdd-max(-dv,0)})
vblb blb_s 0 pwl(0 {vdd}
+ 0.2n {vdd} 0.5n {vdd-max(prior,0)} 2.1n {vdd-max(prior,0)} 2.2n {vdd}
+ 2.4n {vdd} 2.7n {vdd-max(dv,0)})
rbl bl_s bl 2k
rblb blb_s blb 2k
cbl bl 0 25f
cblb blb 0 25f

* SENSE AMPLIFIER AND Q LOAD
xsa bl blb sae q VDD VSS sense_amp
cq q 0 20f
xqbuf qbuf q VDD VSS sg13g2_buf_1

vsae sae_s 0 pwl(0 0 0.95n 0 {0.95n+edge} {vdd} 1.95n {vdd} {1.95n+edge} 0
+ 3.15n 0 {3.15n+edge} {vdd})
rsae sae_s sae {rsrc}

.ic v(q)=0 v(xsa.holdb)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
save q vdd
let qfirst = vector(2)
let trip = vector(2)
let bracketed = 1
let side = 0
while side < 2
  * prior read of 0, then of 1
  let pr = 0.2*(2*side - 1)
  alterparam prior = $&pr
  let lo = -0.08
  let hi = 0.08
  let step = 0
  while step < 9
    let mid = (lo + hi)/2
    alterparam dv = $&mid
    reset
    tran 5p 4n
    let qend = v(q)[length(v(q)) - 1]
    if qend > 0.5*v(vdd)[0]
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let trip[side] = (lo + hi)/2
  if abs(trip[side]) > 0.079
    let bracketed = 0
  end
  let side = side + 1
end
let offset_mv = 500*(trip[0] + trip[1])
let hysteresis_mv = 1000*(trip[0] - trip[1])
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "bracketed = $&bracketed"
.endc
.end
