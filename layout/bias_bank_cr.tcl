# bias_bank_cr layout

# Draw the bias bank of the conventional block
glomatch::bias_bank::conventional bias_bank_cr -dir $folder

# Enclose the bank in a substrate tap ring
glomatch::guard_ring bias_bank_cr -type pwell -width 0.5 -box [glomatch::bias_bank::ring_box] -space 0.4 -dir $folder
