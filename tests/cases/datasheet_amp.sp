datasheet table test: amplifier bench
.include tests/cases/datasheet_stage.spice
vdd vdd 0 1.8
