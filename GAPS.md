# Figures not yet met

One row a figure the library does not meet yet. CI prints this list; no release is cut while it holds a row.

| figure | where | now | target |
| --- | --- | --- | --- |
