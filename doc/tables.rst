Device tables
=============

The sizing commands read the small-signal behaviour of ``sg13_lv_nmos`` and
``sg13_lv_pmos`` from tables. ``jinzu lut`` sweeps one transistor in ngspice
with the kit's models and stores, for one device at one process corner and
temperature, ten operating-point quantities over length, finger width and the
three terminal voltages. The lookup in ``jinzu.lut`` interpolates a table and
inverts it for a gate voltage or a width.

Contents of a table
-------------------

Each quantity is read from the PSP instance inside the kit's subcircuit
(``n.xm1.nsg13_lv_nmos`` or ``n.xm1.nsg13_lv_pmos``) of a device with one
finger. Currents, conductances and capacitances are divided by the finger
width, so they are given per um of width.

========  =====  ====================================================
Quantity  Unit   PSP operating-point values
========  =====  ====================================================
id        A/um   ``ids``, the channel current
gm        S/um   ``gm``
gds       S/um   ``gds``
gmb       S/um   ``gmb``
vdsat     V      ``vdss``
vth       V      ``vth``
cgg       F/um   ``cgg`` + ``cgsol`` + ``cgdol``
cgs       F/um   ``cgs`` + ``cgsol``
cgd       F/um   ``cgd`` + ``cgdol``
cgb       F/um   ``cgb``
========  =====  ====================================================

The model's ``cgg``, ``cgs`` and ``cgd`` hold the intrinsic gate charge only,
so the overlap capacitances are added. With them, gm / (2 pi cgg) equals the
model's own transit frequency ``fug``. The lookup derives gm_id (1/V), gm_gds
and ft (Hz) from the stored quantities.

The voltages of the PMOS are magnitudes referred to the source (VSG, VSD and
VBS). id is therefore positive for both devices, and a positive vsb is reverse
body bias for both.

id is the channel current, but the model takes gm, gds and gmb from the whole
drain current, which includes the gate, junction and GIDL currents. Where those
currents dominate, gm and gmb can be negative. In four of the six tables of
run G1 this happens below VGS = 0.2 V at currents below 40 pA/um, and in the
NMOS table at ff and 125 C at l = 10 um, VDS = 25 mV and VGS from 1.55 V. The
tables store these values as the model gives them. gds and the capacitances
are positive at every point of run G1.

A table also holds a metadata string with the command line, the kit, the model
revision stated in the header of the kit's MOS model file (the kit states no
release version), the device, process, temperature, ngspice version and grid.
It holds no date, so equal inputs give identical files.

Axes
----

=====  ==================================  ==================================
Axis   Fine grid (default)                 Coarse grid
=====  ==================================  ==================================
l      from ``--L``, in um                 from ``--L``
w      from ``--W``, in um                 from ``--W``
vsb    -0.4 to 0.4 V in 0.1 V, 9 points    -0.4, 0 and 0.4 V
vds    25 mV, then 50 mV to 1.65 V in      25 mV, then 150 mV to 1.65 V in
       50 mV, 34 points                    150 mV, 12 points
vgs    0 to 1.65 V in 25 mV, 67 points     0 to 1.65 V in 75 mV, 23 points
=====  ==================================  ==================================

``--L A:B`` gives lengths spaced geometrically from A to B, about six a
decade, the inner ones rounded to 0.01 um. ``--L 0.13:10`` gives 0.13, 0.19,
0.29, 0.42, 0.63, 0.94, 1.39, 2.06, 3.06, 4.54, 6.74 and 10 um. The drain axis
starts at 25 mV because id vanishes at VDS = 0, where its logarithm can't be
interpolated. The coarse grid spans the same voltages and keeps the committed
test tables small. It is not meant for sizing.

Finger width is an axis because the current density changes with it. At tt,
l = 2 um, VGS = 0.45 V and VDS = 0.6 V the NMOS table of run G1 gives 4.14,
4.32 and 5.06 uA/um for fingers of 1, 2 and 6 um (the last interpolated). A
device of several fingers takes the table of its finger width. The tables are
of single-finger devices, so the shared diffusions of a multi-finger device
are not represented.

Generating a table
------------------

``python -m jinzu lut DEVICE --L A:B --corners LIST`` writes one table for
each corner.

===============  ==============================================================
Option           Meaning
===============  ==============================================================
``DEVICE``       ``sg13_lv_nmos`` or ``sg13_lv_pmos``
``--L``          lengths in um, ``A:B`` or a list; below 0.13 um fails
``--W``          finger widths in um (default ``0.5,1,2,4,8``); below 0.15 um
                 fails
``--corners``    processes ``tt``, ``ss``, ``ff``, ``sf`` and ``fs``, each with
                 an optional temperature (``tt@27,ss@-40,ff@125``)
``--temp``       temperature of a process given without one (default 27)
``--grid``       ``fine`` (default) or ``coarse``
``--jobs``       ngspice runs at a time (default the number of cores)
``--output``     folder for the tables (default ``build/lut``)
``--run-dir``    folder for the ngspice runs (default ``build/lut/run``)
===============  ==============================================================

An unknown device or process and a bad length, width or temperature fail with
one line and status 2.

Each length, width and corner is one ngspice run with the corner's section of
``cornerMOSlv.lib``. For each vsb the deck sweeps the gate inside the drain
with ``dc``, once for the first drain point and once for the rest, and writes
every value with ``wrdata``. The runs share a pool of ``--jobs`` worker
processes, each with its own run folder holding a copy of the kit's
``.spiceinit``, and every deck sets ``num_threads=1``. One line per finished run goes to the standard
error, and at the end the command prints the table points per core-second of
ngspice and the wall time.

A run fails when ngspice exits with an error status, prints an error or stops
before the end of its deck, or when a written file is missing, has other
columns or another number of points, holds a token that is not a number or a
value that is not finite, sweeps a voltage off the table's axis, or gives an
id that is not positive. The command then stops with status 1 and a message
naming the run, and writes no table. The iteration limits ``itl1`` and
``itl2`` of each deck bound a run by count. A run that has not finished after
900 s also fails, which only catches a hung process.

Each table is a compressed NumPy archive named ``DEVICE.PROCESS.TEMP.npz``
(``sg13_lv_nmos.ss.-40.npz``), with a text file of the same name beside it
whose first line gives the command that generated it.

===========================  ===========  ======================================
Entry                        Type         Contents
===========================  ===========  ======================================
``lengths``, ``widths``      float64      axes in um
``vsb``, ``vds``, ``vgs``    float64      axes in V
one entry per quantity       float32      shape (lengths, widths, vsb, vds, vgs)
``meta``                     string       JSON metadata
===========================  ===========  ======================================

Lookup
------

=====================================================  ==========================================
Call                                                   Result
=====================================================  ==========================================
``load(folder, device, process, temp)``                the table, as ``Table.load(path)``
``table.device``, ``process``, ``temp``                what the table is of
``table.lengths``, ``table.widths``                    the axes in um
``table.point(l, w, vgs, vds, vsb=0)``                 dict of the ten quantities and ``gm_id``,
                                                       ``gm_gds`` and ``ft``
``table.vgs_for(l, w, vds, vsb=0, gm_id=G)``           the gate voltage for gm/ID = G
``table.vgs_for(l, w, vds, vsb=0, id=I)``              the gate voltage for I A/um
``table.size(gm_id, id, l, w_finger, vds, vsb=0)``     ``.w`` (total width in um), ``.vgs``,
                                                       ``.point``, ``.fingers``
=====================================================  ==========================================

``w`` and ``w_finger`` are the finger width, ``l`` the length, both in um,
and ``id`` in ``size()`` is the device's whole drain current in A.

The interpolation is multilinear over the five axes. Length and width are
taken on a logarithmic scale, and id as its logarithm, so that a power law in
length or width is reproduced exactly. gm, gds, gmb and the capacitances are
taken as asinh(x / s), with s = 1e-16 S/um and 1e-22 F/um. This equals the
logarithm for every value of interest but passes through zero where gm or gmb
turn negative. vth and vdsat are interpolated linearly.

A query outside an axis raises ``OutOfTable``, whose ``axis`` is one of
``l``, ``w``, ``vgs``, ``vds``, ``vsb``, ``gm_id`` or ``id`` and whose
message gives the value and the range covered. No value is clamped.

gm/ID falls from its peak as VGS rises, and ``vgs_for`` searches only from the
peak to where it stops falling. A gm/ID above the peak or below the value at
the top of the gate axis raises ``OutOfTable``. A current is searched from the
least id upwards while id rises. Within a gate step the search bisects on the
same interpolation as ``point()``, so ``point()`` at the returned VGS gives the
requested value to rounding. ``size()`` finds the VGS for the gm/ID and
divides the current by the current density there.

Interpolation error
-------------------

Run I1 compared the tt tables of run G1 with an ngspice ``op`` of one
transistor, with ``python3 benches/study/lut_error.py``. The lengths lay
midway on a logarithmic scale between neighbouring grid lengths (eleven), the
widths between neighbouring grid widths (0.71, 1.41, 2.83 and 5.66 um), and
the bias between grid points (VGS = 0.3125, 0.4625, 0.6125 and 0.9125 V,
VDS = 0.625 V, VSB = 0.05 V), 176 points a device. The table gives the
largest error and, in parentheses, the mean of the magnitudes, in percent.

=======  =========  =============  =============  ============  =============  ============  =============
Device   l (um)     id             gm             gm/ID         gds            cgg           fT
=======  =========  =============  =============  ============  =============  ============  =============
NMOS     below 0.3  -9.34 (4.32)   -10.62 (4.07)  -2.62 (1.22)  -11.14 (4.97)  +2.59 (0.78)  -12.87 (4.79)
NMOS     from 0.3   -4.23 (0.56)   -4.39 (0.53)   +0.44 (0.16)  -5.84 (1.03)   +1.24 (0.20)  -5.56 (0.68)
PMOS     below 0.3  +5.27 (1.80)   +4.57 (1.68)   -0.80 (0.31)  +6.99 (3.61)   +0.96 (0.31)  +3.93 (1.79)
PMOS     from 0.3   -2.03 (0.55)   -2.56 (0.62)   -0.72 (0.26)  -3.25 (1.02)   +1.10 (0.23)  -3.38 (0.72)
=======  =========  =============  =============  ============  =============  ============  =============

The largest errors lie in the first two length steps (0.13 to 0.29 um), where
the threshold voltage changes fastest with length, and near threshold
(VGS = 0.3125 V). gm/ID is interpolated more closely than id or gm because
their errors are correlated. The same run with the gate and drain on their
grid points (VGS = 0.3, 0.45, 0.6 and 0.9 V, VDS = 0.6 V, VSB = 0) gave
largest errors from 0.3 um of -3.30 % in id and -3.32 % in gm for the NMOS
and -1.51 % and -1.68 % for the PMOS.

Table generation
----------------

Run G2 made the tables that ``make tables`` builds for the sizing, for both
devices at tt and 27 C, ss and -40 C and ff and 125 C, with ``--L 0.13:12``
(13 lengths), the default widths and the fine grid. It ran
``benches/study/lut_speed.sh 4``, which calls ``python3 -m jinzu lut DEVICE
--L 0.13:12 --corners tt@27,ss@-40,ff@125 --jobs 4`` for each device. This is
a benchmark run on this machine, with 8 cores shared with other work and four
ngspice runs at a time, and not a timed test. CI does not run it. Run G1 was
the same script with ``--L 0.13:10`` (12 lengths), before the sizing needed
lengths beyond 10 um.

======  ===  ====  ============  ==========  ===============  ========  ===================
Device  Run  Runs  Table points  Core-s      Points per       Wall (s)  Files (MB)
                                 of ngspice  core-second
======  ===  ====  ============  ==========  ===============  ========  ===================
NMOS    G2   195   3,997,890     120.0       33,311           35.0      41.06, 40.97, 40.66
PMOS    G2   195   3,997,890     117.8       33,945           34.9      44.73, 44.79, 44.99
Both    G2   390   7,995,780     237.8       33,624           69.9      257.2
NMOS    G1   180   3,690,360     110.1       33,509           32.0      37.91, 37.82, 37.56
PMOS    G1   180   3,690,360     106.3       34,709           31.3      41.45, 41.44, 41.68
Both    G1   360   7,380,720     216.4       34,107           63.3      237.9
======  ===  ====  ============  ==========  ===============  ========  ===================

A table point is one bias point with all its quantities, 20,502 of them in a
run, which takes about 0.6 core-s. The core-seconds are the user and system
time of the ngspice processes. The wall time runs from the first ngspice run
to the last. The script as a whole took 83.2 s in G2 (75.3 s in G1), which
adds the start of Python and the assembly and compression of the six files.
The time for the three corners of both devices is therefore about 4 core-
minutes, or a little over 2 minutes on two cores. The float32 arrays compress
only to 76 to 85 % of their size, because the low bits of every value differ.
Each file holds about 1.33 million bias points in G2.

The amplifier's sizer also holds its rows at the crossings sf and fs at
125 C (Amplifier sizing), so ``make tables`` now builds both devices at those
two as well, five corners in all. Run G3 built the two new corners with
``python3 -m jinzu lut DEVICE --L 0.13:12 --corners sf@125,fs@125 --jobs 1``
for each device, the two commands side by side with eight other ngspice runs
on the machine: 2,665,260 table points per device in 101.4 core-s (NMOS) and
96.0 core-s (PMOS) of ngspice, 26,280 and 27,757 points per core-second, and
133.1 and 126.9 s of wall time. The four files take 40.69 and 40.72 MB (NMOS)
and 44.92 and 44.97 MB (PMOS). By the rate of G2, the five corners of both
devices take about 6.6 core-minutes.

Test tables
-----------

The tests read two tables on the coarse grid, at tt and 27 C, with lengths of
0.5 and 2 um and widths of 1 and 4 um, 226 kB together. Their text files give
the commands that generated them. These tables step by a factor of four in
length and width, so a point between both (l = 1 um, w = 2 um) is held to 5 %
of an ngspice ``op`` in id and gm, and a grid point to 0.01 % in every
quantity.
