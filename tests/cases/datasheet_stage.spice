* datasheet table test: stage holding the drawn cell
xcore vdd 0 inp inn
+ outp outn bm_core gain=2
