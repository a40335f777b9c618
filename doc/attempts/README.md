# Attempts

Each attempt at a row that stays unmet is recorded here, one file an attempt, named after the row and the attempt's number. None is recorded yet: the rows now in `signoff/pending` have had only the first cut.
