Design notes
============

No circuit has been simulated yet, so no design failure is recorded.
