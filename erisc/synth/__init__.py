# ---------------------------------------------------------------------------
# __init__.py  Fleischer-Laker synthesis from order, edge and clock
# ---------------------------------------------------------------------------

from erisc.synth.prototype import *
from erisc.synth.settings import *
from erisc.synth.quantise import *
from erisc.synth.loads import *
from erisc.synth.noise import *
from erisc.synth.filter import *
from erisc.synth.report import *
