# Stand-in records

A small runs/ tree for the tests of doc/datasheet.py, which copy it and break one record at a time. The records in model/, curves/ and mc/ hold made-up figures, easy to recognise, that come from no simulation. Those in signoff/, layout/ and corners/ are copies of real records.
