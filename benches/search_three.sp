tcam8x16 search bench with three matching and three k = 1 words

* Feed every word from the supply
.param ml3_offset=0

* Run the pattern with three words of each case
* Words 0, 5 and 6 match, with no X, four X and all X. Words 1, 2 and 7 mismatch in column 15,
* column 0 and column 3, so the current ratio compares three lines of each kind.
.include $ROOT/benches/search_three_pattern_block.inc
.include $ROOT/benches/search_block.inc

.end
