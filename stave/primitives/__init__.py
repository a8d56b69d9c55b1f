from .mos import MosStack, Stack
from .tap import Tap, TapStrip
