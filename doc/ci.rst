Continuous integration
======================

``.ci/run`` is the whole of CI. It installs ``make`` and ``patch`` from the
Debian archive where they are missing, checks that ngspice, xschem, Magic,
KLayout, netgen, the ``signoff`` command and the IHP SG13G2 PDK are present,
and that the EDA Python (``$PYTHON_EXE``, by default ``/opt/eda/bin/python3``)
has the ``klayout`` module (a missing one fails the run). It installs numpy,
scipy, scikit-rf and pytest into a virtual environment under ``build/``, draws
the core with ``make layout``, and runs ``make test``, which netlists the leaf
cells with xschem and runs the pytest suite. It then prints ``signoff/pending``
and runs ``signoff run`` on each configuration in ``signoff/``. It passes with
an empty HOME.

The models configuration simulates every bench at five corners (the four
locked ones and the crossing ff_cold_rc_wcs) on the extracted core, the trim
bench also over 20 mismatch draws at three of them, and the planted DAC fault
at every corner. The analog configuration checks the drawn core's DRC, LVS and
extraction, its own supply-current row at three corners and the planted layout
fault. CI aims at 30 minutes on 8 cores.

Run time
--------

The last run of ``.ci/run`` was on commit d5a73dd, in a clean clone with the
locked files beside it and an empty HOME, alone on 8 cores. It took 13 minutes
18 seconds of wall time and exited 0. The 164 tests passed.
``signoff/radka28.toml`` ended SIGNOFF OPEN, with the model row, which is on
the pending list, as its only failure. Its spec rows took 694 s and the DAC
fault 18 s. ``signoff/radka28_core.toml`` ended SIGNOFF PASS. The figures of
the models configuration were the same as those of the run on commit 0de8588
that the README quotes.
