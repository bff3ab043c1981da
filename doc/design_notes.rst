Design notes
============

Each design failure met while building the channel is kept here with its cause and its fix.

Counter
-------

XSPICE instance named with a d
   The first cosimulation deck named the digital-to-analog bridge ``dbridge``, and ngspice read it as a
   diode with no model. XSPICE instances must start with ``a``, so the bridges are named ``abridge`` and
   ``adac``.
