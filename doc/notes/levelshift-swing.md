# Level shift swing

With only the coupling capacitor, the level-shift output swung almost the full 2.4 V of the
booster and rested on its clamps: the off level sat at v2 + 1.34 V at tt, 10 mV under the
stress limit, and the clamps drew charge on every edge.

A fixed capacitor from the output to v2 now sets a division of 0.85, so the swing is about
2 V at tt. The lower clamp has three diodes and sets the on level near v2 - 1 V, and the
off level of about v2 + 1 V stays under the upper clamp.

This clamp-based level shift was later replaced by one with a resistive on level and no
clamps (see the level shift on level note).
