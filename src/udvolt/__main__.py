from .flow import main

# guarded: the embedded Dask cluster's worker processes (spawned) import the main module again
if __name__ == "__main__":
    main()
