# array_nmin layout

# Draw the NMOS pair of smallest devices in a row
glomatch::matched_array array_nmin -type nmos -w 0.15 -l 0.13 -fingers 1 -count 2 -pitch min -sources shared -direction row -dir $folder

# Enclose it in the narrowest substrate tap ring
glomatch::guard_ring array_nmin -type pwell -width 0.3 -box cell -space 0.3 -dir $folder
