Design notes
============

Failures met while designing, with their cause and fix.

No design failure has been met yet. The injector met both its rows on the first run at typical (``signoff sim signoff/kamfe.toml inject --corner tt``).
