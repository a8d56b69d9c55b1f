from .aoi21 import Aoi21
from .inv import Inv
from .nand2 import Nand2
