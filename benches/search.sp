tcam8x16 search bench

* Feed every word from the supply
.param ml3_offset=0

* Run the short pattern set
.include $ROOT/benches/search_pattern_block.inc
.include $ROOT/benches/search_block.inc

.end
