# Attempts

Each attempt at a row that stays unmet is recorded here, one file an attempt, named after the row and the attempt's number. None is recorded: every binding row except model_ugf is met, and model_ugf waits for the model, which is not built yet.
