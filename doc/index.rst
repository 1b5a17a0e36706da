esguard
=======

esguard is a set of QA decks and a small cell library for radiation-tolerant storage cells on IHP SG13G2. The
cells are drawn on one row template with guard rings of their own.

.. toctree::
   :maxdepth: 2

   template
   cells
   characterisation
   benches
   decks
   comparison
   block
   design_review
   budget
