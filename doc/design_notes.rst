Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix.
