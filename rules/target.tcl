# Lengths are in um, measured from the cell's lower left corner with the
# row in R0 (VGND at the bottom edge). Rule names are those of the kit's
# Magic deck, or of the SkyWater periphery rules where Magic has none.

# grid
entry grid                  0.005  um    x.1b

# row and tracks
entry row.height            4.07   um    specification
entry row.met1_tracks       11     count specification
entry met1.pitch            0.37   um    specification
entry met1.offset           0.185  um    specification
entry vertical.pitch        0.48   um    "site width, li1 and met2"
entry vertical.offset       0.24   um    "half the site width"

# site
entry site.name             uxret_hv name specification
entry site.width            0.48   um    specification
entry site.class            CORE   text  specification
entry site.symmetry         Y      text  specification

# rails, centred on the row edges
entry rail.layer            met1   name  specification
entry rail.width            0.48   um    specification
entry rail.vpwr.edge        top    name  specification
entry rail.vgnd.edge        bottom name  specification

# Rail contacts are centred on the vertical tracks, so a neighbour flipped in
# x and the flipped row across the rail put theirs on the same places. At the
# hd cells' 0.145 um a flipped neighbour's contact lies 0.02 um off and the
# two merge into one 0.19 um mcon.
entry rail.contact.offset   0.155  um    "ct.1_b against a neighbour flipped in x"
entry rail.contact.pitch    0.48   um    "site width"

# signal pins
entry pin.layer             li1    name  specification
entry pin.crossings         1      count specification

# devices
entry device.nfet           sky130_fd_pr__nfet_g5v0d10v5 name specification
entry device.pfet           sky130_fd_pr__pfet_g5v0d10v5 name specification
entry gate.length           0.50   um    "poly.13 (hvpoly.13), specification"
# smallest bin (wmin 0.42 um) of both devices in the kit's ngspice models
entry gate.width            0.42   um    models
# The MV spacings leave less device room than the row height suggests, so
# the factors take the hd device bands (the 0.65 and 1.0 um of an hd inv_1)
# into this row's device bands, 0.63 and 0.96 um.
entry source.ndevice.height 0.65   um    "hd inv_1 nfet"
entry source.pdevice.height 1.0    um    "hd inv_1 pfet"
entry width_factor.n        0.95   ratio "device bands"
entry width_factor.p        0.95   ratio "device bands"

# least widths of the routing layers
entry width.poly            0.15   um    poly.1a
entry width.locali          0.17   um    li.1
entry width.metal1          0.14   um    met1.1
entry area.locali           0.0561 um2   li.6
entry area.metal1           0.083  um2   met1.6

# contacts
entry licon.size            0.17   um    licon.1
entry mcon.size             0.17   um    "ct.1_a, ct.1_b"
# the met1 pad that the router puts on an mcon, 0.29 by 0.23 um
entry mcon.enclosure        0.03   um    met1.4
entry mcon.enclosure_one_axis 0.06 um    met1.5
# the met1 pad of the router's via1 from met2, 0.32 by 0.26 um
entry via.size              0.15   um    via.1a
entry via.enclosure         0.055  um    via.4a
entry via.enclosure_one_axis 0.085 um    via.5a
# li1 over a licon and poly over a poly contact, in one of two directions
entry li.enclosure_one_axis       0.08 um li.5
entry polycont.enclosure_one_axis 0.08 um licon.8a
# MV diffusion encloses a contact by licon.5a on every side and by licon.5c
# on both sides of one axis. Which axis gets 0.06 um decides how many
# contacts fit across a device band.
entry mvdiffc.enclosure          0.04 um licon.5a
entry mvdiffc.enclosure_one_axis 0.06 um licon.5c
# a tap contact in a one-site tap has no room in x, so all of licon.7 goes in y
entry tapc.enclosure        0.12   um    licon.7

# MV diffusion and tap
entry mvdiff.width          0.29   um    diff/tap.14
entry mvdiff.spacing        0.30   um    diff/tap.15a
entry mvtap.spacing         0.27   um    diff/tap.3
entry mvndiff.to_mvpsubdiff 0.37   um    diff/tap.15b
# Magic's deck checks only the 0.34 um of diff/tap.9, and sky130A_mr.drc,
# the KLayout deck that signoff runs, has no hvdifftap rule. The kit's full
# KLayout deck (sky130A.lydrc) asks 0.43 um, so the bands keep 0.43 and only
# the gap rows below guard it.
entry mvndiff.to_nwell      0.43   um    hvdifftap.18
entry mvpsubdiff.to_nwell   0.43   um    hvdifftap.20
entry nwell.over_mvpdiff    0.33   um    diff/tap.17
entry nwell.over_mvnsubdiff 0.33   um    diff/tap.19

# n-well band
entry nwell.width           0.84   um    nwell.1
# the N band holds the least device at factor 1.5 (0.63 um); the P band gets the rest, 0.96 um
entry nwell.bottom          1.98   um    "device room"
# the n tap top (3.935) plus 0.33 um; flipped rows share the VPWR edge and their wells merge
entry nwell.top_extension   0.195  um    diff/tap.19
# 0.48 + 2 * 0.18 = 0.84, so a one-site cell alone, or at a row end, meets nwell.1
entry nwell.side_overhang   0.18   um    nwell.1

# device and tap bands
# The one-site tap has 0.17 um of tap under a 0.17 um contact, so the 0.12 um
# contact enclosure of licon.7 goes in y, and psd.10b (0.07011 um2) needs
# 0.415 um of height. Each tap keeps 0.135 um, half of diff/tap.3, from its
# rail edge, because Magic refuses diffusion of two subcells that abut, as
# the taps of flipped rows would.
entry band.ptap.bottom      0.135  um    "half diff/tap.3"
entry band.ptap.top         0.55   um    "licon.7, psd.10b"
entry band.ndevice.bottom   0.92   um    "hvntm.6a + hvntm.3 above the p tap"
entry band.ndevice.top      1.55   um    "hvdifftap.18 below the n-well"
entry band.pdevice.bottom   2.31   um    "diff/tap.17 above the n-well"
entry band.pdevice.top      3.27   um    "n/psd.5a below the top NSDM band"
entry band.ntap.bottom      3.52   um    "licon.7, nsd.10b"
entry band.ntap.top         3.935  um    "half diff/tap.3"

# implant bands
# Every cell carries full-width MASKHINTS_PSDM and MASKHINTS_NSDM bands: PSDM
# from the bottom edge to implant.lower (p tap), NSDM up to implant.middle
# (N devices), PSDM up to implant.upper (P devices) and NSDM to the top edge
# (n tap). A band at an edge abuts the same band of the flipped row.
# The NSDM to PSDM boundary lies psdm.5a below the P device band and not at
# the n-well edge, because at the n-well edge PSDM would cover the top of
# the poly contact window, and licon.9 forbids any overlap. Neither deck
# that signoff runs codes licon.9, so checks/uncoded.py measures it.
entry implant.lower         0.735  um    "hvntm.6a above the p tap"
entry implant.middle        2.185  um    "psdm.5a below the P devices"
entry implant.upper         3.395  um    "n/psd.5b below the n tap"

# MASKHINTS_HVNTM band over the N devices, full width in every cell so that a
# tap or fill between two logic cells leaves no gap below hvntm.2
entry hvntm.bottom          0.735  um    "hvntm.6a above the p tap"
entry hvntm.top             1.98   um    "hvntm.5 below the P devices"

# MASKHINTS_NPC band between the device bands, full width in every cell.
# Magic grows NPC 0.10 um round each poly contact and bridges it only inside
# one cell, so a contact near a side edge would break npc.2 against a mirrored
# neighbour. Every poly contact lies in the window that licon.14 and licon.9
# with psdm.5a leave between the device bands, so its grown NPC is inside.
entry npc.bottom            1.64   um    "npc.4 above the N devices"
entry npc.top               2.22   um    "npc.4 below the P devices"
entry polycont.low          1.74   um    "licon.14 above the N devices"
entry polycont.high         2.075  um    "licon.9 + psdm.5a below the P devices"

# MASKHINTS_HVI over the outline and the n-well overhang, and past both edges
# as far as the n-well top. Magic grows the HVI of the tap's p tap to the
# 0.84 um least width, 0.08 um below the bottom edge, which the hint covers.
# No rule sets the bottom extension above that 0.08 um. It is 0.195 um by
# choice, the same as the top, so that a row flipped or not puts the edge of
# the block's HVI at one distance from the core edge.
entry hvi.side_extension    0.18   um    hvnwell.9
entry hvi.top_extension     0.195  um    hvnwell.9
entry hvi.bottom_extension  0.195  um    "a choice, as the top"

# side-edge keep-outs
# Each shape stays this far inside the left and right edges. Rails run the
# full width and are exempt. Two layers that can face each other across a
# side edge form a pair, whose keep-outs must add up to its rule.
entry keepout.mvpdiff        0.15   um    "diff/tap.17 with the n-well overhang"
entry keepout.mvpmos         0.15   um    "as mvpdiff"
entry keepout.mvpdiffc       0.19   um    "mvpdiff + licon.5a"
entry keepout.mvndiff        0.15   um    "half diff/tap.15a"
entry keepout.mvnmos         0.15   um    "as mvndiff"
entry keepout.mvndiffc       0.19   um    "mvndiff + licon.5a"
entry keepout.mvnsubdiff     0.155  um    "diff/tap.19, one-site tap"
entry keepout.mvpsubdiff     0.155  um    "diff/tap.3, one-site tap"
entry keepout.mvnsubdiffcont 0.155  um    "flush with its tap"
entry keepout.mvpsubdiffcont 0.155  um    "flush with its tap"
entry keepout.poly           0.105  um    "half poly.2"
entry keepout.polycont       0.155  um    "poly + licon.8"
entry keepout.locali         0.085  um    "half li.3"
entry keepout.viali          0.10   um    "metal1 + met1.4"
entry keepout.metal1         0.07   um    "half met1.2"

pair {mvndiff mvnmos mvpdiff mvpmos} {mvndiff mvnmos mvpdiff mvpmos} mvdiff.spacing diff/tap.15a
pair {mvndiff mvnmos mvpdiff mvpmos mvnsubdiff} mvnsubdiff mvtap.spacing diff/tap.3
pair mvpsubdiff mvpsubdiff mvtap.spacing diff/tap.3
pair {mvndiffc mvpdiffc mvnsubdiffcont mvpsubdiffcont polycont} \
     {mvndiffc mvpdiffc mvnsubdiffcont mvpsubdiffcont polycont} 0.17 licon.2
pair polycont {mvndiff mvnmos mvnsubdiff mvpsubdiff} 0.19 licon.14
pair polycont {mvpdiff mvpmos} 0.235 "licon.9 + psdm.5a"
pair {mvndiffc mvpdiffc} {mvnmos mvpmos} 0.055 licon.11
pair mvpsubdiffcont {mvndiff mvnmos} 0.06 licon.5b
pair mvnsubdiffcont {mvpdiff mvpmos} 0.06 licon.5b
pair {poly polycont mvnmos mvpmos} {poly polycont mvnmos mvpmos} 0.21 poly.2
pair poly {mvndiff mvpdiff} 0.075 poly.4
pair poly {mvnsubdiff mvpsubdiff} 0.055 poly.5
pair locali locali 0.17 li.3
pair viali viali 0.19 mcon.2
pair metal1 metal1 0.14 met1.2

# vertical template
# A p tap lies only in the p tap band, so its 0.37 um from MV n diffusion and
# its 0.76 um from MV diffusion in the n-well are held by the bands here, not
# by keep-outs. A height added to itself measures a band against its mirror
# across a rail edge.
gap 0                       band.ptap.bottom+band.ptap.bottom mvtap.spacing diff/tap.3
gap band.ptap.bottom        band.ptap.top        0.415 psd.10b
gap band.ptap.top           implant.lower        0.125 n/psd.5b
gap implant.lower           band.ndevice.bottom  0.125 n/psd.5a
gap band.ptap.top           hvntm.bottom         0.185 hvntm.6a
gap hvntm.bottom            band.ndevice.bottom  0.185 hvntm.3
gap band.ptap.top           band.ndevice.bottom  mvndiff.to_mvpsubdiff diff/tap.15b
gap band.ndevice.bottom     band.ndevice.top     0.63  "gate.width x width_factor.n"
gap band.ndevice.top        hvntm.top            0.185 hvntm.3
gap band.ndevice.top        implant.middle       0.125 n/psd.5a
gap band.ndevice.top        nwell.bottom         mvndiff.to_nwell hvdifftap.18
gap band.ptap.top           nwell.bottom         mvpsubdiff.to_nwell hvdifftap.20
gap nwell.bottom            band.pdevice.bottom  nwell.over_mvpdiff diff/tap.17
gap hvntm.top               band.pdevice.bottom  0.185 hvntm.5
gap polycont.high           implant.middle       0.11  licon.9
gap implant.middle          band.pdevice.bottom  0.125 psdm.5a
gap band.pdevice.bottom     band.pdevice.top     0.63  "gate.width x width_factor.p"
gap band.pdevice.top        implant.upper        0.125 n/psd.5a
gap implant.upper           band.ntap.bottom     0.125 n/psd.5b
gap nwell.bottom            band.ntap.bottom     nwell.over_mvnsubdiff diff/tap.19
gap band.ntap.bottom        band.ntap.top        0.415 nsd.10b
gap band.ptap.top           band.pdevice.bottom  0.76  "diff/tap.20 + diff/tap.17"
gap band.ptap.top           band.ntap.bottom     0.76  "diff/tap.20 + diff/tap.19"
gap band.ntap.top+band.ntap.top row.height+row.height mvtap.spacing diff/tap.3
gap 0                       band.ndevice.bottom+band.ndevice.bottom mvdiff.spacing diff/tap.15a
gap band.pdevice.top+band.pdevice.top row.height+row.height mvdiff.spacing diff/tap.15a
gap band.ntap.top           row.height+nwell.top_extension nwell.over_mvnsubdiff diff/tap.19
gap nwell.bottom            row.height+nwell.top_extension nwell.width nwell.1
gap 0                       nwell.side_overhang+site.width+nwell.side_overhang nwell.width nwell.1
gap 0                       nwell.bottom+nwell.bottom 2.0 nwell.8
gap nwell.side_overhang     hvi.side_extension   0     hvnwell.9
gap nwell.top_extension     hvi.top_extension    0     hvnwell.9
gap 0                       hvi.bottom_extension 0.08  "HVI that Magic grows"
gap band.ndevice.top        npc.bottom           0.09  npc.4
gap npc.top                 band.pdevice.bottom  0.09  npc.4
gap npc.bottom              npc.top              0.27  npc.1
gap band.ndevice.top        polycont.low         0.19  licon.14
gap polycont.high           band.pdevice.bottom  0.235 "licon.9 + psdm.5a"
gap polycont.low            polycont.high        0.17  licon.1
gap npc.bottom              polycont.low         0.10  "NPC grown round a poly contact"
gap polycont.high           npc.top              0.10  "NPC grown round a poly contact"
gap hvntm.bottom            hvntm.top            0.7   hvntm.1
gap 0                       hvntm.bottom+hvntm.bottom 0.7 hvntm.2
gap 0                       implant.lower        0.38  n/psd.1
gap implant.lower           implant.middle       0.38  n/psd.1
gap implant.middle          implant.upper        0.38  n/psd.1
gap implant.upper           row.height           0.38  n/psd.1

# LEF classes
entry lef.class.logic       CORE          text OpenROAD
entry lef.class.tap         "CORE WELLTAP" text OpenROAD
entry lef.class.fill        "CORE SPACER"  text OpenROAD

# well taps
entry latchup.distance      15.0   um    "LU.2, LU.3"
# tapcell -distance d. openroad taps the first and last rows every d and the
# inner rows every 2d, from d in on even rows and 2d in on odd rows, each
# snapped down to a site. Flipped rows share their wells, so every well has a
# tap about every d, the first d from the row start: the row's first cell is
# 14.4 + 0.24 = 14.64 um from the tap contact, cells between taps about d / 2
# and the last cell less than d. Magic's latch-up check grows squares, so only
# the distance along the row counts. The next site, 14.88, gives 15.12 um.
entry tap.distance          14.4   um    "LU.2, LU.3 with tapcell's placement"

# layer map, with the type names Magic writes in .mag files
# (ndiffc is ndc, nsubdiff nsd, nsubdiffcont nsc, and so on)
map ndiff        mvndiff
map pdiff        mvpdiff
map ndiffc       mvndiffc
map pdiffc       mvpdiffc
map nsubdiff     mvnsubdiff
map psubdiff     mvpsubdiff
map nsubdiffcont mvnsubdiffcont
map psubdiffcont mvpsubdiffcont
map nmos         mvnmos
map scnmos       mvnmos
map nmoslvt      mvnmos
map pmos         mvpmos
map pmoshvt      mvpmos
map pmoslvt      mvpmos
map pmosmvt      mvpmos
map scpmos       mvpmos
map scpmoshvt    mvpmos
