Exsyl reference manual
======================

Exsyl is a library of standard cells for the IHP SG13G2 kit, written as Python stick diagrams on a virtual
grid and compacted by the kit's own design rules. This manual describes the cells and how to use them,
the views and commands of the project, how a cell is written, and the studies that stand behind the
figures of each datasheet. ``make docs`` builds it into build/doc.

.. toctree::
   :maxdepth: 2
   :caption: Library

   library
   using
   views
   commands

.. toctree::
   :maxdepth: 2
   :caption: Design

   writing
   rules
   compaction

.. toctree::
   :maxdepth: 2
   :caption: Studies

   characterisation
   clock_sizing
   block
   upset
   design_review

.. toctree::
   :maxdepth: 1
   :caption: Datasheets
   :glob:

   datasheets/*
