# Expected guard ring of sense_amplifier, for scripts/check_guard_ring.py
#
# Footprint: the ring's outer edge, read from the tap layer of the GDS written by
# make, runs from (0.67, 3.21) to (9.53, 10.44) um, and every side is 0.26 um wide
# (a drawn via1, so that a router via fits on it).
#
# Side lengths: the bottom and top sides run the full outer width, 9.53 - 0.67 =
# 8.86 um; the left and right sides run between them, 10.44 - 3.21 - 2 x 0.26 =
# 6.71 um.
#
# Each side carries one row of cuts, centred, a cut's spacing from each end:
#   licon: 0.17 um cuts at a 0.34 um pitch, 0.17 um from each end, so a side of
#          length L holds (L - 0.51) // 0.34 + 1 licons
#            bottom, top:  (8.86 - 0.51) // 0.34 + 1 = 8.35 // 0.34 + 1 = 24 + 1 = 25
#            left, right:  (6.71 - 0.51) // 0.34 + 1 = 6.20 // 0.34 + 1 = 18 + 1 = 19
#   mcon:  0.17 um cuts at a 0.36 um pitch, 0.19 um from each end, so L holds
#          (L - 0.55) // 0.36 + 1 mcons
#            bottom, top:  (8.86 - 0.55) // 0.36 + 1 = 8.31 // 0.36 + 1 = 23 + 1 = 24
#            left, right:  (6.71 - 0.55) // 0.36 + 1 = 6.16 // 0.36 + 1 = 17 + 1 = 18

kind = "p"
outer = [0.67, 3.21, 9.53, 10.44]
width = 0.26

[bottom]
licon = 25
mcon = 24

[top]
licon = 25
mcon = 24

[left]
licon = 19
mcon = 18

[right]
licon = 19
mcon = 18
