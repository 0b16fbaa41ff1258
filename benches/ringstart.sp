* suntrim_ring start from a three-edge state

* xring runs from t = 0 out of a snapshot of the three-edge mode, with its bias nodes near
* their running values. xref is preset by ring_run until 0.5 us and gives the single-edge
* period. The sinks are an ideal 250 nA under an nfet cascode, as the distribution block
* provides.

vdda vdda 0 {vdd}
vrun run 0 {vdd}
vstart start 0 pwl(0 0 0.5u 0 0.501u {vdd})
vcas vcas 0 0.8

xcas iring vcas sink 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
isink sink 0 250n
xcasref iref vcas sinkref 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
isinkref sinkref 0 250n

xring vdda 0 run iring ring_clk suntrim_ring
xref vdda 0 start iref ref_clk suntrim_ring
cclk ring_clk 0 5f
cref ref_clk 0 5f

* uic starts every node not listed at 0 V, the supplies included, and the supply step would
* then kick the ring nodes through their load gates, so the supplies are listed as well.
.ic v(vdda)={vdd} v(run)={vdd} v(vcas)=0.8 v(sink)=0.2
+ v(xring.n1)={0.159*vdd} v(xring.n2)={vdd} v(xring.n3)={0.603*vdd} v(xring.n4)=0
+ v(xring.n5)={0.635*vdd} v(xring.n6)={vdd} v(xring.n7)={0.127*vdd}
+ v(iring)={vdd-1.12} v(xring.vbn)=0.75
+ v(xring.up1)={vdd} v(xring.up2)={vdd} v(xring.up3)={vdd} v(xring.up4)={vdd}
+ v(xring.up5)={vdd} v(xring.up6)={vdd} v(xring.up7)={vdd}
+ v(xring.hold_up)={vdd} v(xring.stop)=0 v(xring.clk_n)={vdd} v(xring.keep_up)={vdd}

.csparam vdd={vdd}

.control
set num_threads=1
option reltol=1e-4
save v(ring_clk) v(ref_clk)
tran 0.5n 8u 0 1n uic
linearize v(ring_clk) v(ref_clk)

let threshold = vdd/2
let ring = v(ring_clk)
let ref = v(ref_clk)
let count = length(ring)
let ring_edges = vector(200)
let ref_edges = vector(200)
let ring_count = 0
let ref_count = 0

* rising crossings, interpolated
let i = 1
while i < count
  if ring[i-1] < threshold
    if ring[i] >= threshold
      let ring_edges[ring_count] = time[i-1] + (threshold - ring[i-1])*(time[i] - time[i-1])/(ring[i] - ring[i-1])
      let ring_count = ring_count + 1
    end
  end
  if ref[i-1] < threshold
    if ref[i] >= threshold
      let ref_edges[ref_count] = time[i-1] + (threshold - ref[i-1])*(time[i] - time[i-1])/(ref[i] - ref[i-1])
      let ref_count = ref_count + 1
    end
  end
  let i = i + 1
end

* single-edge period from the last four periods of the preset ring
let single = (ref_edges[ref_count-1] - ref_edges[ref_count-5])/4
let period = (ring_edges[ring_count-1] - ring_edges[ring_count-5])/4

* settled from the end of the last period that is off by more than 2%
let settle = ring_edges[0]
let j = 0
while j < ring_count - 1
  let offset = abs((ring_edges[j+1] - ring_edges[j])/single - 1)
  if offset > 0.02
    let settle = ring_edges[j+1]
  end
  let j = j + 1
end

let settle_us = settle*1e6
let period_ns = period*1e9
let single_edge_period_ns = single*1e9
let start_period_ns = (ring_edges[1] - ring_edges[0])*1e9
print settle_us
print period_ns
print single_edge_period_ns
print start_period_ns
.endc

.end
