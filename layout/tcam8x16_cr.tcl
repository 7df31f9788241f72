# tcam8x16_cr layout

# Tile the conventional bank, MLSA column and array into the reference block
glomatch::block::conventional tcam8x16_cr -dir $folder

# Fill the finished tile to the kit's densities
glomatch::block::fill tcam8x16_cr -dir $folder -gds $gds_folder
