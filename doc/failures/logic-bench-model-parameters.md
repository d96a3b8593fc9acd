# Logic bench on the old model's parameter names

The controller and its logic bench were built beside the unified model, on the earlier
detector model, whose parameter file named each cell's delays `cell_a_rise_d0` and so on
and held nothing of the switching cells. When the two were joined, the model bench, the
trim bench and the project's tests all passed, but the CI run's logic bench stopped on
its first case: the model read `cell_a_rise_d0` as an unknown parameter and ended the
run, so all eight cases failed to run and the logic rows failed. No test runs the logic
bench, so only the sign-off run showed it.

The model now wants every one of its parameters, the switching cells' included, and names
a cell's delays by transition (`a_03_d0` for 0 to 3, which the detector takes as the
rise, `a_30_d0` for 3 to 0). The logic bench now starts from the switching cells as the
model bench fitted them at tt (`model/fitted_tt.txt`, written by `make model-fit`), puts
its detector and the 0 to 3 and 3 to 0 delays of the trim bench's tt fit over them under
the new names, and connects the model's level and PA ports as the search bench does. Run
alone (`signoff sim signoff/mode_ladder.toml logic`) every case passed with the same codes
as before, and the planted start-while-busy fault applied to a copy still fails start_busy
(29913 clocks to done against 15907).
