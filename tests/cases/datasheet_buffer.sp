datasheet table test: buffer bench
xbuf vdd 0 in out bm_buffer
vdd vdd 0 1.8
