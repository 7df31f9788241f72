# mirror_p4 layout

# Draw the PMOS 1:4 mirror
glomatch::mirror mirror_p4 -type pmos -w 4 -l 1 -fingers 2 -ratio {1 4} -dir $folder

# Enclose it in an n-well tap ring
glomatch::guard_ring mirror_p4 -type nwell -width 0.5 -box cell -space 0.3 -dir $folder
