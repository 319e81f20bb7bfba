Lost value in an ASCII raw file read silently
=============================================

The raw file reader skipped the point index of each ASCII record without
reading it. A file with one value missing in the middle and one extra at the
end was therefore read without complaint, with every later point shifted into
the wrong vector.

Fix
---

Each record's index is now checked against its position, and a missing or
misplaced token raises RawError. The raw file tests keep this case next to the
truncated, empty and garbled files.
