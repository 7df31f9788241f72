tcam8x16 search bench

* Feed every word from the supply
.param ml3_offset=0

* Run the search
.include $ROOT/benches/search_block.inc

.end
