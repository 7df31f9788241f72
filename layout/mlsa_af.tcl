# mlsa_af layout

# Draw the active-feedback match-line sense amplifier of one word
glomatch::mlsa::active mlsa_af -dir $folder
