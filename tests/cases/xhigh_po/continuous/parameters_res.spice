.param sheet_rs = 1000
