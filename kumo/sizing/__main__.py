import sys

from kumo.sizing import main

sys.exit(main())
