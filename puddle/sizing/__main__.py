import sys

from .sizer import main

sys.exit(main())
