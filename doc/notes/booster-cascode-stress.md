# Booster cascode stress and bootstrap state

The booster went through three faults before its stress stayed near vdd at tt.

- The first high-side gate was restored only by a device gated from the pull-up's middle
  node. From power-up, with the input static, it could latch with the pull-up on and the
  pull-down on together, which burned 0.3 mA and pulled the pre-charge gate into conduction.
  The restore is now a cross-coupled pair on two bootstrap nodes driven in opposite phase.
  Both nodes start at v2, which leaves the pull-up off until the first edge.
- With both cascode gates at vdd the input device pulled its middle node to ground while out
  was still at v2, so the cascode saw 1.8 to 2.0 V on every edge. Cascode gates that follow
  out could not be switched early enough. We now turn the old side off first, let its keeper
  draw out to about vdd through the cascode, and fire the new side about 0.3 ns later at tt. The
  input device is a sixth of its cascode, so its middle node falls only as fast as out
  follows. A booster testbench with an ideal v2 supply, run while designing and not kept in the
  project, then showed under 1.25 V on every high-voltage device of the booster at tt.
- A bootstrap node kicked low stays where the kick left it. While v2 rose during wake-up a
  static booster's low node stayed near 0 V and its restore device saw 2.3 V. A three-diode
  chain from v2 now holds each bootstrap node at least v2 - 3 Vsd.

The bypass switch gate had the last fault as well, and stayed on after byp fell. It has the
same diode chain now.
