Continuous integration
======================

``.ci/run`` is the whole of CI. It installs ``make`` and ``patch`` from the
Debian archive where they are missing, checks that ngspice, xschem, the
``signoff`` command and the IHP SG13G2 PDK are present (a missing one fails the
run), installs numpy, scipy, scikit-rf and pytest into a virtual environment
under ``build/``, and runs ``make test``, which netlists the five leaf cells
with xschem and runs the pytest suite. It then prints ``signoff/pending`` and
runs ``signoff run`` on each configuration in ``signoff/``. It passes with an
empty HOME.

The sign-off run simulates every bench at the four corners, the trim bench
also over 20 mismatch draws at three of them, and the planted fault. CI aims at
30 minutes on 8 cores.

Run time
--------

The last run of ``.ci/run`` on a clean clone with an empty HOME took 6 minutes
37 seconds of wall time on 8 cores (29 CPU minutes). The specification rows
took 363 s of it, the planted fault 8 s, and the netlists with the 152 tests a
few seconds. The verdict was SIGNOFF OPEN, with every failure in
``signoff/pending``, and the run exited 0.
