* Written by matchcells (matchcells); rebuild with make views, do not edit.
.subckt guard_ring_ptap_10x10 B
.ends guard_ring_ptap_10x10
