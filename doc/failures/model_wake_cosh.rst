Model bench's wake run stopped at ff_cold
=========================================

In the clean-clone CI run of commit 700ab6b the model bench gave no figure at
ff_cold: its wake run printed "38622.7 out of range for cosh" in bias_dist's
filter varactor (``xdist.xcg1``), and an ngspice error voids the run. The
same run of commit 97dabd3, before the ready logic, had passed.

Cause
-----
The wake run starts from the shutdown state at full supply, found by Newton
from the harness's zero-supply nodesets. With the ready logic's input cells
and the held ready logic added to the circuit, Newton at ff_cold fell back to
gmin stepping and met the varactor model's cosh limit on the way before it
converged. Which of the additions changed its path was not looked into. Splitting the run into one deck per range did not
help (``signoff sim signoff/cgm_bias.toml model --corner ff_cold`` on the working
tree after commit 700ab6b).

Fix
---
Each range's wake deck starts from ``.nodeset`` lines taken from the
operating point of the same circuit with its varactors open, as the response
deck and the operating-point start of the other benches do
(``wake_nodesets`` in ``benches/model.py``). The model bench then passed at
ff_cold (model_agreement 1.475%) and tt (0.929%) by ``signoff sim
signoff/cgm_bias.toml model --corner ff_cold`` and ``--corner tt``, and at
every corner in the clean-clone CI run of commit 1e54f7f.
