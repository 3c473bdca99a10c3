# Mutation runs that could not report a survivor

- Symptom: tests/mutations.sh copied only scripts/ and tests/ into its scratch folder, so tests/model.test (which sources model/ and rtl/bitmap.tcl) failed in every run, the last line never read ", 0 failed", and every mutant counted as caught whatever the tests did.
- Cause: the copy held less than the suite reads, and the script took any failure for a catch without first running the unmutated copy.
- Fix: the copy takes scripts/, tests/, model/ and rtl/; the unmutated copy must pass first (else no verdict, exit 2); a mutant whose pattern does not match or whose suite prints no tcltest line gives no verdict (exit 2); each mutant is reported as caught (with the failing tests) or survived. Its recorded result is in the script's header.
