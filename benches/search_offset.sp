tcam8x16 search bench with word 3's sources raised

* Feed word 3 from 42 mV above the supply
* Word 3 is a k = 1 word whose mismatch sits in column 15. The raised VDDML3 gives its MB more
* current, which stands for the mismatch of a sample whose SP comes within tens of mV of the
* feedback onset by the time MLOFF rises at ff, 1.32 V, 0 C.
.param ml3_offset=42m

* Run the short pattern set
.include $ROOT/benches/search_pattern_block.inc
.include $ROOT/benches/search_block.inc

.end
