* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt guard_ring_ntap_8x6 B
.ends guard_ring_ntap_8x6
