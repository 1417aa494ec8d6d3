"""ctypes view of pll_bringup.c, for the logic bench and the tests."""
import ctypes


class Bus(ctypes.Structure):
    _fields_ = [("read", ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_uint32)),
                ("write", ctypes.CFUNCTYPE(None, ctypes.c_uint32, ctypes.c_uint32)),
                ("wait", ctypes.CFUNCTYPE(None, ctypes.c_uint32))]


class Stored(ctypes.Structure):
    _fields_ = [("mask", ctypes.c_uint16), ("icp", ctypes.c_int)]


PLL_OK, PLL_ERR_MASK, PLL_ERR_CAL_FAIL, PLL_ERR_STORED = 0, -2, -3, -6


def load(path):
    library = ctypes.CDLL(str(path))
    library.pll_bringup.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Stored), ctypes.POINTER(ctypes.c_uint32)]
    library.pll_bringup.restype = ctypes.c_int
    library.pll_stored_decode.argtypes = [ctypes.c_uint32, ctypes.POINTER(Stored)]
    library.pll_stored_decode.restype = ctypes.c_int
    return library


def decode(library, word):
    """The C decoder's result and the mask and icp it left for pll_bringup."""
    stored = Stored(0, -1)
    result = library.pll_stored_decode(word, ctypes.byref(stored))
    return result, stored
