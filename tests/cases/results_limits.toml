kind = "models"

[[spec]]
name = "cal_accuracy"
figure = "calibrate.freq_err_pct"
min = -1.0
max = 1.0
unit = "%"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 1.8
unit = "uA"
corners = ["tt"]

[[spec]]
name = "drift_stretch"
figure = "drift.drift_pct"
min = -0.75
max = 0.75
unit = "%"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.max_error_pct"
max = 1.0
unit = "%"
