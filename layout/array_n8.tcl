# array_n8 layout

# Draw the eight NMOS devices in a row
glomatch::matched_array array_n8 -type nmos -w 2 -l 0.5 -fingers 2 -count 8 -pitch min -sources shared -direction row -dir $folder
