Ordering tool
=============

The ordering tool turns a logic expression F into the pull-down and pull-up networks of Y = !F and finds the gate orders with the fewest diffusion breaks when both strips share one poly order. The method is that of the chapter Static CMOS Gates of the shared digital-design text, in its sections on the duality of the pull-up and pull-down networks and on layout with stick diagrams and Euler paths. It lives in ``hitox/network.py`` and ``hitox/euler.py``.

Networks
--------

``hitox.network`` parses F into an expression tree and builds each network as a list of transistors, each with its gate, its input pin and the two nets it joins. ``hitox.euler`` reads the nets of every transistor from that list and uses no graph library. The pull-down network is F itself: a product is a series chain from Y to VSS, a sum is a parallel group. The pull-up network is the dual of F, with products and sums exchanged, and its series chains run from VDD to Y. Series chains keep the order in which the expression writes them, so for AOI221 the pull-down stacks are Y, A, B, VSS and Y, C, D, VSS, and the pull-up chain is VDD, A‖B, C‖D, E, Y, with E nearest the output.

.. list-table::
   :header-rows: 1
   :widths: 20 40

   * - Input
     - Accepted
   * - inputs
     - single ASCII letters, any except Y, which is the output
   * - AND
     - ``*``, ``·``, ``&`` or two operands side by side (``AB``)
   * - OR
     - ``+`` or ``|``
   * - grouping
     - parentheses, AND binding tighter than OR

An inverted literal (``!``, ``~``, ``'``, ``¬`` or ``/``), any other character, an empty expression and unbalanced parentheses are refused with one line on standard error and exit code 2, and nothing is written on standard output. The same holds for a bad option value.

Transistors are named MN or MP followed by the input (MNA, MPE). Internal nodes are n1, n2 in the pull-down and p1, p2 in the pull-up network. An input given to ``--split`` becomes two parallel halves, named after the input with 1 and 2 appended (E1, E2), in both networks.

Each transistor is sized by the chapter's rule, Wn = k·u and Wp = mu·k·u, with k the longest series path from rail to output through the transistor. A split half gets half of that width, but never less than the least legal width of 0.30 um, so the pull-down halves of E are 0.30 um each. Folding divides a transistor into N fingers of equal width, which all join the same two nets.

Search
------

A column is one poly gate. It can hold one finger of that gate in the p strip, one in the n strip, or one in each. An input with Np pull-up and Nn pull-down fingers gets max(Np, Nn) columns, so the unfolded networks have one column for each input.

A strip is interrupted between two neighbouring fingers that do not share a node, and across a run of columns without a finger between two fingers of the strip. A run of such columns at either end of the row interrupts nothing. Every interruption must be widened at one column boundary inside its span, and a widened boundary serves every interruption that spans it in either strip. The break count of an arrangement is the least number of widened boundaries. With unfolded networks it is the number of boundaries at which either strip is interrupted, as in the chapter.

``hitox.euler`` tries every permutation of the columns and both orientations of every finger by a dynamic programme over the column sequence. The state is the set of fingers not yet placed, the last net of each strip and, for a strip that has a run of empty columns open, whether a widened boundary already lies in that run. Fingers of one transistor are interchangeable, so they are counted rather than named. Because interruptions close in order of their right ends, widening at the boundary where an unserved interruption closes gives the least count.

The two modes differ only in which networks are searched.

.. list-table::
   :header-rows: 1
   :widths: 12 48

   * - Mode
     - Networks searched
   * - chapter
     - the series chains as the expression writes them, as the chapter's own tool assumes
   * - free
     - every permutation of every series chain in both networks (for AOI221 two orders of each pull-down product and six of the pull-up chain, so 24 network pairs)

Every recipe names its mode, and the Python interface has no default. The command line uses the chapter's mode when ``--mode`` is not given.

Orders that reach the least break count are ranked by, in turn, the fewest diffusion contacts on Y in both strips, the most transistors on Y whose input is a late input (the first factor of every product of F, so A, C and E for AOI221), and the order in which the expression writes the inputs. In the free mode an order is ranked by the best network pair that reaches it.

Command line
------------

``python -m hitox.euler EXPR`` prints ``breaks: N``, one line ``order: A B D C`` for each order that reaches the least, best first, and a text stick diagram of the first order. In the diagram each strip shows its nets between the gate marks, ``][`` marks an interruption and ``.`` a column without a finger in that strip.

.. list-table::
   :header-rows: 1
   :widths: 22 12 40

   * - Option
     - Default
     - Meaning
   * - ``--mode``
     - ``chapter``
     - ``chapter`` or ``free``
   * - ``--fold N``
     - 1
     - fingers for every transistor of both networks
   * - ``--fingers n:E=1``
     - none
     - finger count of one input in one strip, overriding ``--fold``; may be repeated
   * - ``--split E``
     - none
     - input split into two parallel halves; may be repeated
   * - ``--order "A B D C"``
     - none
     - evaluate this one gate sequence; it must hold every column exactly once
   * - ``--jobs N``
     - one a core
     - worker processes that share the network pairs of the free mode
   * - ``--first``
     - off
     - print only the first order, found without listing the others; the chapter's mode only, without ``--order`` or ``--split``

The listing of every order grows with the folding. With four fingers a pull-up, AOI221_HARD_X1's folding, the search for the least cost alone took 545 s and the listing did not end within 300 s, both with the code of commit 7d94e8c. ``--first`` (``hitox.euler.first``) finds the same first order in about 20 s of one core at commit 32b198f. It first finds the least breaks and then the least contacts on Y as the least budgets within which the columns can still be completed, dropping every move that exceeds them and every state whose remaining Y finger ends need more contacts than are left (one contact serves two ends). It then builds the order one column at a time, taking the earliest input that still fits both budgets from any state reached so far. tests/test_euler.py checks that it gives search's first order, breaks, contacts and columns for six expressions and foldings.

For example, the folding of AOI221_X1 on the first frame (every pull-up in two fingers, the A to D pull-downs in two fingers, E's pull-down in one) is searched with::

   python -m hitox.euler "A*B + C*D + E" --mode chapter --fold 2 --fingers n:E=1

Results
-------

Every figure below was printed by ``python -m hitox.euler`` with the expression and options of its row, at commit 4ab9d03, and the same figures were printed again at commit 11714f3 with ``--jobs 2``. "Orders" counts the orders that reach the least, and "First order" is the best ranked of them. "Plan folding" is ``--fold 2 --fingers n:E=1`` for AOI221 and ``--fold 2 --fingers n:E1=1 --fingers n:E2=1 --fingers p:E1=1 --fingers p:E2=1`` for the split AOI221, which was AOI221_SPLIT_X1's folding on the first frame (doc/template.rst). Both single-stage cells are now drawn unfolded.

.. list-table::
   :header-rows: 1
   :widths: 22 9 16 8 30 8

   * - Expression and split
     - Mode
     - Folding
     - Least breaks
     - First order
     - Orders
   * - ``A*B + C``
     - chapter
     - none
     - 0
     - B A C
     - 4
   * - ``A*B + C``
     - free
     - none
     - 0
     - B A C
     - 4
   * - ``A*B + C``
     - chapter
     - ``--fold 2``
     - 0
     - A A B C C B
     - 12
   * - ``A*B + C``
     - free
     - ``--fold 2``
     - 0
     - A A B C C B
     - 12
   * - ``A*B + C*D``
     - chapter
     - none
     - 0
     - A C D B
     - 8
   * - ``A*B + C*D``
     - free
     - none
     - 0
     - A C D B
     - 16
   * - ``A*B + C*D``
     - chapter
     - ``--fold 2``
     - 0
     - A A B D C C D B
     - 40
   * - ``A*B + C*D``
     - free
     - ``--fold 2``
     - 0
     - A A B D C C D B
     - 80
   * - ``A*B + C*D + E``
     - chapter
     - none
     - 1
     - A B D C E
     - 36
   * - ``A*B + C*D + E``
     - free
     - none
     - 0
     - A B E C D
     - 8
   * - ``A*B + C*D + E``
     - chapter
     - ``--fold 2``
     - 1
     - A A B B C C D E E D
     - 376
   * - ``A*B + C*D + E``
     - free
     - ``--fold 2``
     - 0
     - A A B E C D D C E B
     - 40
   * - ``A*B + C*D + E``
     - chapter
     - plan folding
     - 1
     - A A B B C D D C E E
     - 386
   * - ``A*B + C*D + E``
     - free
     - plan folding
     - 0
     - A B B A E D C C D E
     - 16
   * - ``A*B + C*D + E``, ``--split E``
     - chapter
     - none
     - 1
     - A C D B E1 E2
     - 88
   * - ``A*B + C*D + E``, ``--split E``
     - free
     - none
     - 0
     - A E1 D C E2 B
     - 48
   * - ``A*B + C*D + E``, ``--split E``
     - chapter
     - ``--fold 2``
     - 1
     - A A B B C C D E1 E1 E2 E2 D
     - 3528
   * - ``A*B + C*D + E``, ``--split E``
     - free
     - ``--fold 2``
     - 0
     - A A B E1 C D D C E1 E2 E2 B
     - 1584
   * - ``A*B + C*D + E``, ``--split E``
     - chapter
     - plan folding
     - 1
     - A A B B C C D E1 E2 D
     - 752
   * - ``A*B + C*D + E``, ``--split E``
     - free
     - plan folding
     - 0
     - A A B E1 C D D C E2 B
     - 80

Both claims of the chapter hold in the chapter's mode. AOI22 ordered A, B, D, C has no break and ordered A, B, C, D has one (``python -m hitox.euler "A*B + C*D" --order "A B D C"`` and ``--order "A B C D"`` at commit 11714f3). AOI221 keeps one break in every order, split or not, unfolded or folded by two.

Beyond the chapter
------------------

The chapter's remedies for the AOI221 break are to accept it, to split a transistor or to rewrite the expression. The free mode shows that moving E to the middle of the pull-up chain (VDD, A‖B, E, C‖D, Y) removes the break by itself, with the order A, B, E, C, D. Splitting E adds nothing once E is moved: of the 24 network pairs of the split AOI221, every pair with E at either end of the pull-up chain keeps one break and every pair with E in the middle has none, as ``test_split_alone_leaves_one_break_with_e_at_either_end`` of ``tests/test_euler.py`` checks for each pair. The order A, B, E1, C, D, E2 is among those with none (``python -m hitox.euler "A*B + C*D + E" --mode free --split E --order "A B E1 C D E2"`` at commit 11714f3). Folding by two keeps every count.

The first frame's folding of AOI221_X1 went further than the plan expected. The plan held that an unsplit E in the middle of the folded pull-up chain leaves a column with no pull-down finger in mid-row, so that only the split removes the break. The search finds the order A, B, B, A, E, D, C, C, D, E with no break: E's two pull-up fingers both join p1 and p2, so one of them can close the p strip at the row's end, and the E column without a pull-down finger stands at that end.

The table gives the least break count of AOI221 in both modes, with E whole and split, on the unfolded networks, which the cells now draw, and with the first frame's folding of the cells. The chapter's mode keeps E at the output end of the pull-up chain, and the free mode's first order puts E in the middle. The counts differ only by mode, so moving E removes the break and the split removes none by itself, unfolded or folded. What AOI221_SPLIT_X1 adds over a moved, whole E is its second pull-down finger, whose effect doc/cells.rst gives from measurements.

======  ========  ==========  ======  ======================  ======
E       Folding   Mode        Breaks  First order             Orders
======  ========  ==========  ======  ======================  ======
whole   none      chapter     1       A B D C E               36
whole   none      free        0       A B E C D               8
whole   first     chapter     1       A A B B C D D C E E     386
whole   first     free        0       A B B A E D C C D E     16
split   none      chapter     1       A C D B E1 E2           88
split   none      free        0       A E1 D C E2 B           48
split   first     chapter     1       A A B B C C D E1 E2 D   752
split   first     free        0       A A B E1 C D D C E2 B   80
======  ========  ==========  ======  ======================  ======

Each row was printed by ``python -m hitox.euler "A*B + C*D + E" --mode MODE --jobs 2`` with the options of its E and folding, on the sources of commit 837d9fd:

==============  ==========================================================================================
E and folding   Options
==============  ==========================================================================================
whole, none     none
whole, first    ``--fold 2 --fingers n:E=1`` (AOI221_X1 on the first frame)
split, none     ``--split E``
split, first    ``--split E --fold 2 --fingers n:E1=1 --fingers n:E2=1 --fingers p:E1=1 --fingers p:E2=1``
                (AOI221_SPLIT_X1 on the first frame)
==============  ==========================================================================================

``tests/test_euler.py`` holds the same eight counts as tests, and ``tests/test_aoi221_split.py`` checks that AOI221_SPLIT_X1's recipe takes the first order of the row with E split, unfolded, in the free mode. AOI221_X1's recipe takes the first order of the row with E whole, unfolded, in the chapter's mode.

Tests
-----

``tests/test_network.py`` and ``tests/test_euler.py`` hold the claims above as tests. The break counts are compared with a plain permutation search, written apart from the tool on networks that the test builds from each gate's sum-of-products or product-of-sums form, for AOI21, AOI22, AOI221, OAI21 and NAND3 in both modes. Every input vector is checked to make exactly one network conduct, and each transistor's stack depth is compared with the longest rail-to-output path that networkx finds through it. networkx is used by these tests only.

Search time
-----------

The search is single-threaded for one network pair. The folded ten-column AOI221 with the plan's folding was timed at commit 4ab9d03 on an eight-core machine at 2.0 GHz, one run each of::

   python -m hitox.euler "A*B + C*D + E" --mode MODE --fold 2 --fingers n:E=1 --jobs N

.. list-table::
   :header-rows: 1
   :widths: 20 10 10

   * - Mode
     - Jobs
     - Time (s)
   * - chapter
     - 1 (one pair)
     - 1.2
   * - free
     - 1
     - 17.4
   * - free
     - 2
     - 9.3
   * - free
     - 8
     - 3.5

The unfolded AOI221 (``--mode free`` without ``--fold``) took 1.3 s at the same commit. Each time includes the Python start-up, which the command on the one-input expression ``A`` (``python -m hitox.euler A --jobs 1``) puts at 0.6 s for the sources of commit 4ab9d03, most of it the import of networkx. hitox.network no longer imports networkx, and the same command took 0.3 s on the sources of commit 11714f3 with that import removed. The times are a benchmark, and no test depends on them.
