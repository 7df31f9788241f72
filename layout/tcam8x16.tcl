# tcam8x16 layout

# Tile the bias bank, the MLSA column and the array into the core block
glomatch::block::active tcam8x16 -dir $folder

# Fill the finished tile to the kit's densities
glomatch::block::fill tcam8x16 -dir $folder -gds $gds_folder
