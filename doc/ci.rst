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
the core, the DAC and the inductor cell with ``make layout``, runs the
inductor model with ``make inductors`` (which fails when a written model misses
its full solution), and runs ``make test``, which netlists the leaf cells with
xschem and runs the pytest suite. It then prints ``signoff/pending`` and runs
``signoff run`` on each configuration in ``signoff/``: the specification's
configuration in one lane, because it takes the longest, and the others one
after another in a second lane beside it. Each lane's output is printed whole,
and CI fails when any run fails. It passes with an empty HOME.

The models configuration simulates every bench at five corners (the four
locked ones and the crossing ff_cold_rc_wcs) on the extracted core and the
extracted DAC, the trim bench also over 20 mismatch draws at four of them, the
spread bench over 200 draws at the same four, the yield bench over 200 draws at
tt, and both planted circuit faults, each rebuilt
with ``make netlist layout``: the DAC's reference slip with the start-up bench,
and the interstage capacitor slip with the S-parameter bench. The two analog
configurations of the core and the DAC check their DRC, LVS and extraction,
each with its own row at three corners (the core's supply current, the DAC's
step error), and the core's with the planted layout fault. The inductor cell's
configuration checks its DRC and LVS and compares its modelled inductances with
the lumped ones, and the drawn-inductor configuration runs sp, noise and robust
at five corners on the inductor model. CI aims at 30 minutes on 8 cores.

A fresh machine
---------------

The Makefile gives ``PDK_ROOT`` its default (``/opt/pdk``) before any rule uses
it, and every Python step (``make sim``, ``make test``, ``make datasheet``, the
benches' commands and post scripts) runs through ``build/venv/bin/python``,
which ``make venv`` builds on first use. The two commands of the README were
tried as a new user would, last in a fresh clone of commit f05f0be with an empty
HOME, the PATH reduced to ``/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin``
and no ``PDK_ROOT``, by ``env -i``. ``make sim`` built the virtual environment,
the netlists and the layouts and ran the sp, noise and tran benches at tt on
the extracted core and DAC in 86 seconds, exit 0 (gain 16.98 to 17.38 dB, noise
figure 2.44 to 2.57 dB). ``make test`` then passed its 583 tests, with the one
listed miss, in 78 seconds.
Before the Makefile set the default first, ``make sim`` stopped at the first
netlist, and with ``PDK_ROOT`` set it stopped at the sp post script, which
could not import scikit-rf.

Run time
--------

The last run of ``.ci/run`` was on commit 3013e32, in a clean clone with the
locked files beside it and an empty HOME, alone on 8 cores. It took 33 minutes
58 seconds of wall time and exited 0, with 583 tests passed and one listed miss
(the kit's inductor estimate, expected to fail). ``signoff/radka28.toml`` ended
SIGNOFF PASS (29 of 29 spec items in 1811 s, both faults in 42 s), with the
stretch row of input P1dB printed as missed, ``signoff/radka28_core.toml`` and
``signoff/radka28_dac.toml`` SIGNOFF PASS, and
``signoff/radka28_inductors.toml`` and ``signoff/radka28_em.toml`` SIGNOFF
OPEN, each with one row missed and listed in ``signoff/pending`` (the drawn
inductances against the lumped ones, and the gain at ss_hot on the drawn
inductors). The spread bench reads 200 mismatch draws at each of four corners;
its 800 runs of about 6 s each took about 20 minutes of the machine in
``signoff sim`` alone, and they are most of the run's growth past the aim of 30
minutes. The datasheet's tables and plots were made from that run. The commits
after it changed the documents, the layout pictures and the open items, and
one tidied the floor plan's code with no shape of the drawn cell changed. CI
ran again on commit f05f0be, which holds all of them but this page's last
edit: 32 minutes 48 seconds, exit 0, with the same 583 tests, the same listed
miss and the same verdicts and figures of the open rows.

The run on commit f87acf9, before Le's feed pair was narrowed to 5 um, took 33
minutes 50 seconds with the same 583 tests and the same verdicts.
The run on commit b73a700, with stage 2's feed lowered, took 31 minutes 34
seconds with 572 tests and three long transients of another check beside it.
The run on commit e01593d, before the compression repair, took 22 minutes 30
seconds alone on 8 cores with 549 tests.
The run before it, on commit 694833b, exited 1 after 24 minutes 44 seconds:
the whole run refused the switch bench's rows (see *Design failures*). The run
on commit fe9e76e, with the drawn inductors and DAC but before the switch bench
and the review's repairs, took 21 minutes 18 seconds with 486 tests. The run on
commit 93aae29, before the DAC and the inductors were drawn, took 16 minutes
41 seconds with 377 tests, and the one on commit 3872503 with the first core
22 minutes 30 seconds with 247 tests.
