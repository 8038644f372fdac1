# Test cases

| file | what it is | made by |
|---|---|---|
| model_tt.params | block-run parameters of the model at tt, nearest trim code, for the correlator's logic bench and the model tests | `make model_case` (the model_params bench at tt, then `scripts/model_params.py --copy`), which writes the first comment line |
