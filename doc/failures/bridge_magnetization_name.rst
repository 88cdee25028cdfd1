Bridge magnetization read as the instance multiplier
====================================================

Failure
-------

The first bridge model with a set/reset strap named its magnetization ``m``. A
deck with ``m0=-1`` printed ``@nb[m] = 1`` after an operating point, while the
bridge output at 0.5 G had the reset state's sign (-1.67 mV) and ``@nb[m_gain]``
read -1.

Cause
-----

``m`` is the instance multiplier that ngspice gives every device. A query of
``@NAME[m]`` returns that multiplier (1) and never reaches the model's own
operating-point variable of the same name.

Fix
---

The operating-point variable was renamed ``mag``. You can read it after an
operating point with ``print @nb[mag]``, and in a transient after
``save @nb[mag]``. You should not name a Verilog-A variable that a testbench
reads ``m``.
