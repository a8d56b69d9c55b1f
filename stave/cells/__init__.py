from .aoi21 import Aoi21
from .dff import Dff
from .inv import Inv
from .maj3 import Maj3
from .nand2 import Nand2
