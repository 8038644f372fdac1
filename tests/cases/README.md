# Test cases

| file | what it is | made by |
|---|---|---|
| model_tt.params | block-run parameters of the model at tt, trim code 7, for the correlator's logic bench | `scripts/model_params.py` through `signoff sim signoff/khalba.toml model_params --corner tt`, copied from the run folder |
