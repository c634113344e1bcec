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
the core and the DAC with ``make layout``, and runs ``make test``, which netlists the leaf
cells with xschem and runs the pytest suite. It then prints ``signoff/pending``
and runs ``signoff run`` on each configuration in ``signoff/``. It passes with
an empty HOME.

The models configuration simulates every bench at five corners (the four
locked ones and the crossing ff_cold_rc_wcs) on the extracted core and the
extracted DAC, the trim bench also over 20 mismatch draws at three of them, the
yield bench over 200 draws at tt, and both planted circuit faults, each rebuilt
with ``make netlist layout``: the DAC's reference slip with the start-up bench,
and the interstage capacitor slip with the S-parameter bench. The two analog
configurations check the DRC, LVS and extraction of the drawn core and of the
drawn DAC, each with its own row at three corners (the core's supply current,
the DAC's step error), and the core's with the planted layout fault. CI aims at
30 minutes on 8 cores.

A fresh machine
---------------

The Makefile gives ``PDK_ROOT`` its default (``/opt/pdk``) before any rule uses
it, and every Python step (``make sim``, ``make test``, ``make datasheet``, the
benches' commands and post scripts) runs through ``build/venv/bin/python``,
which ``make venv`` builds on first use. The two commands of the README were
tried as a new user would, last in a fresh clone of commit 93aae29 with an empty
HOME, the PATH reduced to ``/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin``
and no ``PDK_ROOT``, by ``env -i``. ``make sim`` built the virtual environment,
the netlists and the layout and ran the sp, noise and tran benches at tt in
55 seconds, exit 0. ``make test`` then passed its 377 tests in 20 seconds.
Before the Makefile set the default first, ``make sim`` stopped at the first
netlist, and with ``PDK_ROOT`` set it stopped at the sp post script, which
could not import scikit-rf.

Run time
--------

The last run of ``.ci/run`` was on commit 93aae29, in a clean clone with the
locked files beside it and an empty HOME, alone on 8 cores. It took 16 minutes
41 seconds of wall time and exited 0. The 377 tests passed.
``signoff/radka28.toml`` ended SIGNOFF PASS: its 25 spec items took 920 s and
the two faults 22 s, with the robust and ripple benches at every corner and the
trim reads 5.0 us after EN. ``signoff/radka28_core.toml`` ended SIGNOFF PASS.
``signoff/pending`` held two own aims of the plan (the gain spread and the
untrimmed spread at 5 sigma), the ngspice noise placement, and the drawn
inductors and DAC that come next, and no row of the specification. Every
figure was the same as in the run on commit 730df0b before it (16 minutes
32 seconds), from which the datasheet's tables and plots were made; between
the two, only readers were shared, the common-return table was regenerated
and documents changed.

``make datasheet`` then stopped on that run: values.csv keeps a band value once
where two points print alike (2.444 dB twice in the noise figure at tt), and the
generator's check that the curves belong to the run compared lengths. It now
compares the values as sets where the lengths differ, and the tables and plots
were made from the same run.

The run before that, on commit 3872503 with the first core, took 22 minutes
30 seconds and exited 0 with 247 tests.
