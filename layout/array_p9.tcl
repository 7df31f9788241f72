# array_p9 layout

# Draw the nine PMOS devices in a column at 5 um pitch
glomatch::matched_array array_p9 -type pmos -w 4 -l 1 -fingers 2 -count 9 -pitch 5 -sources separate -direction column -dir $folder
