# array_pmin layout

# Draw the PMOS pair of smallest devices in a column
glomatch::matched_array array_pmin -type pmos -w 0.15 -l 0.13 -fingers 1 -count 2 -pitch min -sources separate -direction column -dir $folder
