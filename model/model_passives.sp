model_passives: admittance of each passive of the filter at every trim code
.include $ROOT/benches/levels.inc

* model.py adds a bench for each passive of conveyor_lowpass and each trim
* code, with every pin held at the common mode by a source that reads its
* current, one pin driven at a time

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* model.py adds the analysis at its reading frequency and the wrdata line
.endc
.end
