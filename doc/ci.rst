Continuous integration
======================

``.ci/run`` is the whole of CI. It installs ``make`` and ``patch`` from the
Debian archive where they are missing, checks that ngspice, xschem, Magic,
KLayout, netgen, the ``signoff`` command and the IHP SG13G2 PDK are present,
and that the EDA Python (``$PYTHON_EXE``, by default ``/opt/eda/bin/python3``)
has the ``klayout`` module (a missing one fails the run). It installs
``python3-venv`` where Python's ``venv`` module is missing, builds the virtual
environment ``build/venv`` with ``make venv`` from the dependencies that
``pyproject.toml`` names (numpy, scipy, scikit-rf, matplotlib and pytest), draws
the core with ``make layout``, and runs ``make test``, which netlists the leaf
cells with xschem and runs the pytest suite. It then prints ``signoff/pending``
and runs ``signoff run`` on each configuration in ``signoff/``. It passes with
an empty HOME.

The models configuration simulates every bench at five corners (the four
locked ones and the crossing ff_cold_rc_wcs) on the extracted core, the trim
bench also over 20 mismatch draws at three of them, the yield bench over 200
draws at tt, and both planted circuit faults: the DAC fault with the start-up
bench, and the interstage capacitor slip, rebuilt with ``make netlist layout``,
with the S-parameter bench. The analog configuration checks the drawn core's DRC, LVS and
extraction, its own supply-current row at three corners and the planted layout
fault. CI aims at 30 minutes on 8 cores.

A fresh machine
---------------

The Makefile gives ``PDK_ROOT`` its default (``/opt/pdk``) before any rule uses
it, and every Python step (``make sim``, ``make test``, ``make datasheet``, the
benches' commands and post scripts) runs through ``build/venv/bin/python``,
which ``make venv`` builds on first use. The two commands of the README were
tried as a new user would, in a fresh clone of commit b96484a with an empty
HOME, the PATH reduced to ``/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin``
and no ``PDK_ROOT``, by ``env -i``. ``make sim`` built the virtual environment,
the netlists and the layout and ran the sp, noise and tran benches at tt in
57 seconds, exit 0. ``make test`` then passed its 376 tests in 17 seconds.
Before the Makefile set the default first, ``make sim`` stopped at the first
netlist, and with ``PDK_ROOT`` set it stopped at the sp post script, which
could not import scikit-rf.

Run time
--------

The last run of ``.ci/run`` was on commit 3872503, in a clean clone with the
locked files beside it and an empty HOME, alone on 8 cores. It took 22 minutes
30 seconds of wall time and exited 0. The 247 tests passed.
``signoff/radka28.toml`` ended SIGNOFF PASS: its spec rows took 1181 s and the
two faults 44 s, and the stretch row am_sideband is printed as missed, as
``signoff/pending`` lists it. ``signoff/radka28_core.toml`` ended SIGNOFF PASS.
Every figure was the same as in the run on commit 8cd3235 before it, which
took 20 minutes 50 seconds; between the two, the model's gain and noise figure
moved from a solve of the terminated circuit to a two-port cascade, with the
same results.

The run before those, on commit e097b2b, stopped after about a minute, when
pytest could not import matplotlib, which ``.ci/run`` did not yet install.
