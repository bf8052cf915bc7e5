# GAPS: figures not yet met

One row per figure not yet met (figure | limit | measured). CI prints this file on every run; no
test is skipped outside it, and no release is cut while it holds a row.

| figure | limit | measured |
|---|---|---|
