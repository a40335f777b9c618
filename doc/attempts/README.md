# Attempts

Each attempt at a row that stays unmet is recorded here, one file an attempt, named after the row and the attempt's number. None is recorded, because every binding row of the specification is met.
