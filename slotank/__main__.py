from slotank.cli import main

raise SystemExit(main())
