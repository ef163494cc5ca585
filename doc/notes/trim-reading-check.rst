Trim readings that are not numbers
==================================

The trim procedure stops with an error when a reading is missing or is not a
number, so that a part is never trimmed on a broken measurement. The first
version checked each reading with Tcl's ``string is double -strict``.

Failure
-------

The procedure's tests on the model (``make test-trim``) replace the first
reading (code 16) with a spoiled one, on a part whose planted offset of
+9.1 mV needs code 5. An empty reading and ``1.5O1`` stopped the search, but
``NaN`` did not. The run stored code 5 and reported NaN as the untrimmed
output (test nan_reading, "stored code 5").

Cause
-----

``string is double`` accepts NaN, Inf and surrounding blanks. A NaN compares
as false against the target, so the top bit was simply cleared, and code 16
was never read again because the search ended far from it.

Fix
---

A reading must now be a plain decimal number (optional sign, digits, point
and exponent, nothing else). The same test then stops with "no valid reading
at code 16 (got 'NaN')", and all 15 cases pass. The ngspice back-end prints
its readings in that form, so the trim bench is unchanged.
