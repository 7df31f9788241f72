# bias_bank layout

# Draw the bias bank of the active-feedback block
glomatch::bias_bank::active bias_bank -dir $folder

# Enclose the bank in a substrate tap ring
glomatch::guard_ring bias_bank -type pwell -width 0.5 -box [glomatch::bias_bank::ring_box] -space 0.4 -dir $folder
