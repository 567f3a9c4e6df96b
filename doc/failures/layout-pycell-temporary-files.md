# Layout: the kit's PCell library and two scripts at once

signoff's fault bypass_mim_open failed in a CI run with "the fault's build failed": `make gds` in the fault's copy stopped with FileNotFoundError for a file pnpMPA_code.py while the fault load_string_wrong_side built its own copy at the same time.

## Cause

When the library loads, it writes each PCell module, preprocessed, to the temporary folder under a fixed name, loads it and deletes it. Two layout scripts that load the library at once delete each other's files.

## Fix

layout/kit.py gives each process its own temporary folder while the library loads and removes it afterwards. Three layout scripts started together all finished, and the GDS is unchanged.
