# mlsa_cr layout

# Draw the conventional match-line sense amplifier of one word
glomatch::mlsa::conventional mlsa_cr -dir $folder
