# KLayout from PyPI

`make layout` failed in the project's environment with "module 'klayout.db' has no attribute 'Logger'" from the kit's PCell library, once the newest klayout (0.30.14) had been installed from PyPI.

Cause: the kit's library calls the GUI's logger when the psutil package is missing, and the standalone module has no logger.

Fix: requirements.txt pins klayout to 0.30.12, the version that the kit's PCells were run with on this machine, and adds psutil.
